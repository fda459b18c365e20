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
     - The transistor DC points run once a corner in ``adc_dc``, and the mismatch runs use block decks only. After clean-clone CI runs of over two hours, the transfer deck and the whole-ADC runs solve with KLU, the integrator's sign-off runs beside the adc configuration's faults, and the block decks keep ngspice's default Newton iterations and cap their steps no finer than their figures need.
     - One whole sign-off run, timed and recorded in the design notes: the clean-clone CI run of commit de73e57 took 4313 s on 8 cores. The run pinned to 2 cores was not made: its run folders add up to 24204 s of single-core runs, at least 3.4 hours on 2 cores, for which no session here had room.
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
     - The whole-ADC benches delay the sequencer's outputs by a clock-to-output time of 0.3 ns, and ``make logic_delay`` repeats ``adc_dc`` at tt with 0.1 ns and 2 ns (exists, outside CI). Both runs gave the same ten codes as the run at 0.3 ns (INL 0.667 LSB), and the summing-node common mode moved by at most 0.06 mV at any bit. With the routed block's own clock-to-output times from ``make flow`` (0.302 and 0.893 ns), the run at 0.302 ns gave the codes 29, 166, 304, 441, 579, 716, 854 and 992 (INL 0.464 LSB, as in the sign-off's tt run at 0.3 ns) and the run at 0.893 ns gave 29, 166, 304, 441, 578, 716, 854 and 992 (INL 0.774 LSB), one code apart at one point and within the 1.5 LSB of the linearity row (``signoff sim signoff/adc.toml adc_dc --corner tt`` with ``ADC_LOGIC_DELAY``, 2026-12-25; the 0.302 ns run also had its time step capped at 1 ns, the F9 trial).
   * - S2
     - With a symmetric OTA the correct CS voltage is zero, which is also its power-down state, so a first autozero that fails to write CS still passes the wake-up row.
     - Serious
     - A wake-up run with a 3 sigma OTA offset, and a settled code taken after CS has settled.
     - ``adc_wake`` (exists, every corner) shifts the thresholds of the OTA's input pair apart by 3 mV, above the 3 sigma raw offset, and compares the first code after the release with the code converted from the fixed point of CS (see F8). The first cut met the row with 1 LSB; the redesigned circuit misses it (F8).
   * - S3
     - No run checks or simulates the extracted integrator core, so a routing imbalance between the two charge-sharing nodes goes unseen.
     - Serious
     - A configuration of kind analog for the drawn core with DRC, LVS, the OTA benches on the extracted netlist and ``adc_dc`` with the extracted core. C1's and C2's nodes are routed alike, and the share switch's boost tracks VCM so that it takes no charge from the shared nodes.
     - ``signoff/integrator.toml`` (exists): DRC, LVS, ota_pm_drawn and the halving bench on the extracted core, which gave a differential ratio of 0.49963 at tt (0.073 % low; 0.42 % low before the share switch's boost was moved to VCM). Every whole-ADC bench of ``signoff/adc.toml`` now simulates the extracted core. ``adc_dc`` on it first gave an INL of 9.05 LSB at tt, from about 100 fF between the trunks of each charge-sharing pair, which the halving bench does not see. With AVSS shields between the trunks it gives 0.464 to 0.929 LSB over the corners (design notes).
   * - S4
     - A user who ties PD low at power-up gets no reset, so READY and the first autozero are undefined.
     - Serious
     - The pin table requires PD to be held high while the supplies rise and released only after they and CLK are stable. The bias start-up does not depend on a PD edge.
     - ``bias_start`` ramps the supplies with PD low and prints the time to 1 % after the ramp.

Findings on the first circuit
-----------------------------

The first transistor circuit was read as a designer would at a design review: its netlists, its benches and their logs at every corner, one block deck rerun at ff_hot with the real bias currents, and the noise budget. The plan carries the fixes that change it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - F1
     - The noise row was missed by a factor of two: 615 uV at ff_hot and 105 C against 300 uV, with the OTA's shares (integration 378, output at the strobe 343, autozero residual 262 uV) over the switches' 196 and the comparator's 105 uV.
     - Fatal
     - Three recorded attempts (design notes, "Noise row"): CS of 15 pF a side, an RC filter in front of the comparator, 5 pF Miller capacitors with a 225 uA first stage, and 2.65 pF comparator integration capacitors. The estimate is now 291 uV at ff_hot and 259 at ss_cold, and 287 to 289 uV at the ff 105 C crossings.
     - The noise bench at every corner at 105 C (exists), ota_loop for the margins (exists, with the integrator and bias cells), adc_dc at ss_cold for the slower loop (exists).
   * - F2
     - The averaging fraction was 0.19, not the planned 1/8, because the auxiliary gate and the switches add 0.24 pF to CA.
     - Serious
     - CS of three 5 pF units a side gives a fraction of 0.032 to 0.036, counted with the auxiliary gate.
     - The noise bench prints ``averaging_fraction``, held at 1/16 or less by the row averaging_fraction of ``signoff/adc.toml`` (exists).
   * - F3
     - The estimate weighted 10 to 600 kHz flat by 100 and dropped everything below 10 kHz.
     - Serious
     - The OTA's charge density is weighted by the kernel of ten integrations and the averaging autozero's high-pass, and integrated from 100 Hz.
     - ``tests/test_noisesum.py`` checks the kernel at DC, its first null at 600 kHz, its average, the high-pass at DC and at its corner, a swapped sign and garbled input (exists).
   * - F4
     - The switch bench compared only drain, gate and source, and S_AS kept CS's switch on in power-down while CS and the auxiliary gate were parked.
     - Serious
     - S_AS is now off while EN_PARK is high. The switch bench reports every terminal pair of every device, body included, against the kit's ratings.
     - ``make sw_boot`` at tt, ss_cold, ff_hot and the supply crossings, with ``tools/device_stress.py`` and its tests (exists). The gate-to-body stress of 2.05 V at ff_hot, above the kit's 1.65 V oxide rating, is a listed miss after three recorded attempts; bodies in an isolated p-well met it in the switch bench, but the core was not redrawn. adc_pd prints the largest gate-source voltage of any bootstrapped switch's main device in power-down (``switch_vgs_max_v``, tested in ``tests/test_adcmeas.py``): 0.000 V at ff_hot.
   * - F5
     - The loop bench biased the OTA from ideal 10 uA sources and retyped the integrator's load.
     - Serious
     - The integrator brings the OTA outputs and its feedback side out on separate ports, which ``netlist/adc_analog.spice`` joins. ota_loop and ota_offset hold the integrator, bias, filter and comparator cells, and break both loops at the ports. The core's own configuration judges only drawn cells, so its loop deck, made from the same deck, holds the drawn core and filter and takes the bias cell's currents and VCMI at each corner from ideal sources, 15 % below and above.
     - ota_loop at every corner on the extracted core in both configurations (exists). ota_offset over 30 samples (exists).
   * - F6
     - A comparator filter cannot settle within the half clock before the strobe.
     - Serious
     - The filter settles from the start of each integration (117 ns to the strobe) with a time constant of about 10.5 ns at tt and 4.4 pF a side, whose own kT/C is counted in the strobe share.
     - The noise bench's strobe deck includes the filter (exists). adc_dc at ss_cold with the pair of inputs around the bit-2 threshold (exists); the settled-fraction transient of R11 is a make target outside CI.
   * - F7
     - Moving the zero resistor toward 1/gm2 takes away the margin that the zero gives.
     - Serious
     - Rz is 1.6 kohm against 1/gm2 of about 0.9 kohm with 5 pF, so the zero stays above the integrate crossover (17.7 MHz at tt), and the filter takes the resistor's noise.
     - ota_loop at every corner (exists).
   * - F8
     - With a small averaging fraction the wake-up bench cannot reach the settled code in ten conversions.
     - Serious
     - adc_wake fits CS's change per conversion to a geometric relaxation, or extrapolates it with a guessed fraction where CS moves too little to fit, runs from the fixed point (at most three times, correcting the point from the measured steps) and takes the settled code there. The autozero's range was widened, so the first autozero writes CS within 7 mV of the averaged fixed point.
     - adc_wake (exists, tested in ``tests/test_adc_wake.py``). At tt on the schematic the first code was 954 against a settled 952, which meets the 2 LSB row with no margin (design notes). Before the range was widened the error was 7 LSB on the extracted core.
   * - F9
     - The VCMI reference's pnp stopped whole-ADC runs with "timestep too small".
     - Minor
     - A 2 pF capacitor on the pnp's emitter keeps it from following the mirror gate, which had tripped ngspice's BJT convergence test.
     - Not fixed, and listed as open in the pending list. The stall came back at tt in ``adc_wake`` on 2026-12-25, at the same time in every copy of the deck at reltol 1e-3, and moved when CE or the shunt was taken out, so it is a numerical fragility that CE does not cure (design notes). A pnp model without its internal resistances, a looser abstol, a pivot threshold of 0.1 and the KLU solver each moved the stall or passed one deck, but KLU stopped the tt deck at the same moment as Sparse, and a time step capped at 1 ns passed ss_cold and tt but stopped ff_hot at 8.92 us, so none is a cure. On 2026-12-26 KLU stopped one of the 26 first-attempt decks of a CI run, where Sparse had stopped two, so the runs now solve with KLU first and repeat a stopped run with gmin at 1e-11, then with Sparse at reltol 1e-4, and every repeat keeps the stopped log.
   * - F10
     - DC, OTA-offset and model figures were quoted as the converter's, but come from the first conversions after PD is released.
     - Minor
     - The datasheet and README say so.
     - None; no bench measures the settled state's DC figures.
