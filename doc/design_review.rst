Design review
=============

The plan was reviewed before design work by working concrete cases through it. Every finding below was shown with a failing case, and the plan carries its fix. The last column names the test or run that covers the finding and says whether it exists in this repository today.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - R1
     - The auxiliary pair nulls the first stage's current, not the output, so autozero leaves the output near ten times the raw offset. An integrating capacitor kept across autozero starts every conversion tens of LSB off.
     - Fatal
     - CINT's output plate leaves the OTA during autozero and is held at VCM by its own bootstrapped switch. The summing nodes are released first and CINT rejoins the output a few nanoseconds later.
     - ``adc_offset`` prints the differential integrator output at the start of bit 1 (exists): within 0.05 mV over the ten mismatch samples at tt, against 10 times a raw offset of up to 2.6 mV. ``ota_offset`` runs the autozero loop with the integrator's switches and capacitors (exists).
   * - R2
     - The offset residual is added at release and at every integration, so the OTA noise frozen by a single autozero appears about eleven times in the last decision.
     - Fatal
     - Averaging autozero. CA (0.3 pF) shares with CS (2.4 pF) after every autozero, a ratio of 1/9. The first autozero after power-down writes CS directly.
     - The noise bench weights a .noise run of the autozero loop by the integrations and the averaging (see its row).
   * - R3
     - Bit k decides against k+1 times the residual offset, so the residual moves the midscale transition against its neighbours and makes DNL near zero.
     - Serious
     - Design target of 0.05 mV at 3 sigma for the residual. Chopping the OTA on alternate bit cycles is the fallback.
     - The model's DNL near zero and a transistor mismatch sample with inputs half an LSB either side of zero. Neither is built yet.
   * - R4
     - A DAC span equal to the input range clips a full-scale input as soon as gain or offset errors appear.
     - Fatal
     - VREFP - VREFM = 0.52 V, 4 % over the 1.0 Vpp input range, so one LSB is 1.016 mV.
     - ``adc_dc`` converts plus and minus 0.49 V (exists). ``model_sndr`` over the ten samples is not built yet.
   * - R5
     - The noise budget left out the summing-node release, the OTA output noise at each strobe and the autozero residual, and it was not taken at the fast corner's low caps.
     - Fatal
     - CU = CINT = CC = 5 pF and a comparator target of 100 uV.
     - The noise bench at 105 C at every corner (see its row).
   * - R6
     - Phase margin sized in hold, the lightest load, leaves about 45 degrees in integrate.
     - Serious
     - The differential loop is compensated in integrate and the CMFB loop for its heaviest load, and both are reported in every configuration.
     - ``ota_loop`` at every corner with the integrate, hold and autozero loads (exists). The worst margins are 63.2 degrees (differential, hold, ff_hot) and 60.5 degrees (CMFB, integrate, ff_hot).
   * - R7
     - The wake-up wait was shorter than the bias start-up allowed, and the first code's gain depended on the bias.
     - Serious
     - The bias must settle to 1 % within 1.5 us, the sequencer waits 24 clocks, and the first autozero writes CS during the wait.
     - ``adc_wake`` with an input of 0.45 V near the end of the range, and ``bias_start`` with the time to 1 % of every output (both exist). With a 3 mV OTA offset the first code is within 1 LSB of the tenth at every corner, and the bias settles within 0.55 us.
   * - R8
     - Resetting both plates of C2 to VCM walks the summing nodes toward VCM, and by bit 3 the PMOS input pair has no headroom at ss_cold.
     - Fatal
     - Left plates go to VCM and right plates to VCMI. C1 and C3 have their far plates on AVSS. The sign comes from the choice of summing node.
     - ``adc_dc`` prints the summing-node common mode at the end of every bit (exists), which must stay within 30 mV of VCMI. The largest deviation is 9.1 mV at tt, 10.2 mV at ss_cold and 11.6 mV at ff_hot.
   * - R9
     - The benches did not fit the CI time.
     - Fatal
     - The transistor DC points run once a corner in ``adc_dc``, and the mismatch runs use block decks only.
     - One whole sign-off run, timed and recorded in the design notes.
   * - R10
     - A strobe 3 ns after integration ends sees the hold transient, about 0.9 LSB at the bit-2 threshold at ss_cold.
     - Minor
     - The strobe comes half a clock after each integration ends, and the latched decision sets the polarity gates directly.
     - ``adc_dc`` converts two inputs half an LSB either side of the ideal bit-2 threshold at every corner (exists). The codes are 768 and 769 at tt and ff_hot and 768 twice at ss_cold, where the gain error moves the transition outside the window, so this run does not yet isolate the strobe timing. A search for the transition itself is not built.
   * - R11
     - The bit-2 step slews the input pair, so its settling error is not a pure gain error and shows as DNL at a quarter of full scale.
     - Minor
     - The input integrates over two clocks and the first stage is sized for linear settling of the bit-2 step.
     - An integrator transient at ss_cold comparing the settled fraction of the bit-2 and bit-9 steps. Not built yet.
   * - R12
     - VALID pulsed only when DOUT changed, so a DC input gave no strobe.
     - Minor
     - VALID pulses at every load of DOUT.
     - The logic bench with a constant decision stream (not built yet). ``adc_wake`` runs an input inside the range, not below it.
   * - R13
     - The boosted gate of a bootstrapped switch reaches VIN + AVDD, 2.18 V at ff_hot, above the lv NMOS's drain breakdown.
     - Serious
     - No device sees more than AVDD between its drain, gate and source. The pull-down of the boosted gate has a series device with its gate on AVDD.
     - The ``sw_boot`` make target and ``tests/test_sw_boot.py`` (exist). Drain, gate and source stay within 1.364 V at ff_hot, so the limit of 1.32 V is missed by picosecond edges after three recorded attempts, and the test keeps it as an expected failure. The body of the boosted devices reaches about A + AVDD by construction, which the bench reports apart.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - S1
     - A phase gated by a CLK half from a state that changes at the rising edge fires for the logic's clock-to-output time. Reset ANDed with CLK high would tie C2's plate to VCM for about 1 ns just before integration.
     - Serious
     - Every phase enable changes only while the clock half it gates is inactive. Reset and the end of autozero take high-half enables that the sequencer registers on the falling edge. Full-clock phases are switched one delay (about 2.5 ns at tt) after their enable, which covers a clock-to-output time up to that delay.
     - The whole-ADC benches delay the sequencer's outputs by a clock-to-output time of 0.3 ns, and ``make logic_delay`` repeats ``adc_dc`` at tt with 0.1 ns and 2 ns (exists, outside CI). Both runs gave the same ten codes as the run at 0.3 ns (INL 0.667 LSB), and the summing-node common mode moved by at most 0.06 mV at any bit. A run at the routed block's own minimum and maximum waits for the flow.
   * - S2
     - With a symmetric OTA the correct CS voltage is zero, which is also its power-down state, so a first autozero that fails to write CS still passes the wake-up row.
     - Serious
     - A wake-up run with a 3 sigma OTA offset, and a settled code taken after CS has settled.
     - ``adc_wake`` (exists, every corner) shifts the thresholds of the OTA's input pair apart by 3 mV, above the 3 sigma raw offset of 2.64 mV, and converts ten times; the row wakeup_error holds the first code against the tenth. At tt (``signoff sim signoff/adc.toml adc_wake --corner tt``) CS held -29.88 mV in the first conversion and -30.42 mV in the tenth, with steps shrinking by about 0.86 a conversion, so about 0.2 mV of settling was left and the first conversion already held about 97.5 % of the settled correction of about -30.6 mV. The codes were 956 six times and then 957, a first error of 1 LSB.
   * - S3
     - No run checks or simulates the extracted integrator core, so a routing imbalance between the two charge-sharing nodes goes unseen.
     - Serious
     - A configuration of kind analog for the drawn core with DRC, LVS, the OTA benches on the extracted netlist and ``adc_dc`` with the extracted core.
     - Not built yet, with the drawn core.
   * - S4
     - A user who ties PD low at power-up gets no reset, so READY and the first autozero are undefined.
     - Serious
     - The pin table requires PD to be held high while the supplies rise and released only after they and CLK are stable. The bias start-up does not depend on a PD edge.
     - ``bias_start`` ramps the supplies with PD low and prints the time to 1 % after the ramp.
