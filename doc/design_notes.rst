Design notes
============

Each entry is a failure met while the design was built, with its cause and its fix.

Sequencer saw every clock edge twice
------------------------------------

In the first co-simulation the conversion counter advanced two states per clock. The XSPICE ``adc_bridge`` that feeds the sequencer had ``in_low`` and ``in_high`` at 30 % and 70 % of DVDD, so every edge passed through the unknown state and Icarus saw a ``posedge`` on 0 to X and again on X to 1. The bridges now have one threshold at DVDD/2 and a 10 ps delay.

Autozero enable glitched at the start of bit 1
----------------------------------------------

The end of autozero was first made as ``EN_AZ and not (EN_AZ4 and not CLK)``. At the rising edge that starts clock 5 the cut term vanished with CLK while ``EN_AZ`` was still high for the sequencer's clock-to-output time, so the autozero switches closed for about 1.3 ns just before bit 1 (seen in the phase generator probe at tt). The sequencer now gives a separate high-half enable ``EN_AZ_H`` for the last autozero clock, registered on the falling edge, and the phase generator forms ``EN_AZ or (EN_AZ_H and CLK)``. Every half-clock enable now changes only while its own clock half is inactive.

Transient step capped at 0.1 ns
-------------------------------

A phase generator probe of 6.5 us took 210 CPU seconds, because a ``.tran`` step of 0.1 ns also caps ngspice's internal step. The whole-ADC decks use a 5 ns print step and leave the step to the truncation-error control. ngspice also lowers ``trtol`` to 1 once XSPICE devices are present, and ``set xtrtol=7`` restores the usual value. Together these took the probe to 39 CPU seconds.

Whole-ADC runs too slow for the conversion budget
-------------------------------------------------

The first ``adc_dc`` run at tt took 1265 CPU seconds for the wake-up wait and eight conversions, about 137 s a conversion against the 90 s allowed. Almost all of it was device evaluation: about 660 PSP transistors at 3.7 Newton iterations a time point. A three-way comparison of the first conversion at an input of 0.3 V (gear at reltol 1e-4, gear at 1e-3, trapezoidal at 1e-3) gave the same residue at the end of every bit within 0.012 mV, and the two runs at 1e-3 took 108 s (gear) and 77 s (trapezoidal) against 213 s. Trapezoidal steps then stalled on the pnp of the VCMI reference at ff_hot ("timestep too small" at 13.9 us), so the whole-ADC decks add ``.option method=gear reltol=1e-3`` after the sign-off header.

Gear steps at 1e-3 still stalled now and then
---------------------------------------------

Gear steps at reltol 1e-3 stopped with "timestep too small" on the VCMI reference's pnp in two of about fourteen whole-ADC runs, and the same decks ran through when repeated; one of them was ``adc_dc`` at tt with the sequencer's outputs delayed by 2 ns (``make logic_delay``). The whole-ADC runner then repeated a stopped run once at reltol 1e-4 with ``itl4=50``, and a second stop failed the bench (the order of repeats changed on 2026-12-26, see "VCMI reference's pnp stalled the whole-ADC runs"). The 2 ns run then ran through on its repeat, in 27 minutes of wall time for both attempts, and gave the same ten codes as the run at the usual 0.3 ns.

Sequencer not loaded from a folder with capitals
-------------------------------------------------

A clean clone in a folder whose name held a capital letter converted nothing: every whole-ADC bench reported no codes, ``adc_pd`` drew 209 uA from DVDD, and two ``adc_dc`` runs stopped advancing. ngspice lowercases the string that d_cosim passes to Icarus, so the absolute path of ``build/rtl/sar_logic.vvp`` named a folder that did not exist and the sequencer was left out with only a warning. The runner now copies the logic into each run folder and names it there, fails at once when the built logic is missing, and fails a run whose log shows that the logic did not load. ``adc_pd`` at ff_hot from such a folder then gave the usual 3.26 uA.

No operating point at ss_cold
-----------------------------

At ss_cold the power-down state has almost no current anywhere, and gmin stepping, source stepping and the transient operating point all failed, the last on the pnp of the VCMI reference. A 1 Tohm shunt on every node (``.option rshunt=1e12``) gives the operating point at once. Its current of 1 pA at 1 V moves a 5 pF plate by 0.4 uV over a conversion.

OTA and CMFB
------------

- Wide single-finger devices in the PSP model conducted less than narrower ones (40/0.5 um with one finger below 20/0.5 um), so every OTA device is drawn with fingers of 2 to 5 um.
- The first CMFB loop had 54.5 degrees of margin. The sense pole-zero pair (0.1 pF bypass against a 10/2 um pair) and a slow VCMFB node were the cause. A 5/1 um pair, a 0.2 pF bypass, 0.5 um CMFB loads and loads split into a fixed and a CMFB part give 60.5 degrees at ff_hot.
- The hold loop had 55 degrees at 126 MHz, because the zero of the Miller RC pushed the hold crossover into the folding and first-stage output poles. Rz went from 3.1 to 2.4 kohm, the Miller cap from 1.35 to 1.09 pF, and the cascodes were shortened.
- Power-down drew 5.05 uA at ff_hot. The second stage floated on and the lv NMOS loads leak about 20 nA/um at zero VGS. A PMOS header on the second stage, driven by a detector that sees IBP stop, and a release of VCMFB bring it to 0.21 uA.
- An rhigh resistor in the cascode bias moved the sink VDS to 0.49 V at ss_cold through its temperature coefficient and pushed the NMOS cascodes into triode. The bias now uses rppd and stacked diodes.
- The first loop bench read the DC gain from the loop-breaking run, in which the load draws no current, and reported 79.4 dB even with a 20 kohm load. The gain now comes from a closed-loop run with a differential stimulus.

Bias and comparator
-------------------

- A plain replica and follower for VCMI was 7 to 14 mV off through DIBL, and a cascode gate on AVDD made it depend on AVDD. A shared cascode gate from a resistor above the replica fixes both.
- Weak-inversion mirrors with 1 um channels moved the output currents by 1.3 % over the pin range. Channels of 2 um for mirrors and cascodes bring it under 0.75 %.
- The start-up's sense device was too weak in one trial, so the start-up stayed on. It is now 4/1 um.
- PD leakage of the core stack was 0.47 uA at ff_hot. A footer under the core resistor brings the cell to 0.30 uA.
- NAND gates tied straight to the StrongARM's X nodes loaded them differently by state, and a 0.25 mV input decided wrongly. The X nodes are now buffered.
- Plain inverters as detectors fired on both sides near metastability, because both X nodes sink together to about 0.45 V. The detector now takes each PMOS source from the opposite X node.
- The latch NMOS were too narrow and pushed the input pair into triode. They are now 24/0.5 um.

Bootstrapped switch
-------------------

- The series device on the boosted gate's pull-down conducts only once its source falls below AVDD minus a threshold, so it first saw 1.55 V at ff_hot. The bottom plate of the boost cap is now pulled down first, so the gate drops to about AVDD through the cap, and the pull-down follows.
- The gate reached A plus the boost before B followed, which gave 1.48 V between gate and B. A weak tracking device slows the second half of the boost. Turn-on is now 1.7 to 2.8 ns.
- The bottom plate dipped 0.17 to 0.25 V below AVSS at turn-on. A kick device on EN, a slow OFF and a 4 um hold device bring the dip to about 45 mV.
- The switch still misses the stress limit of R13 by picosecond edges: 1.364 V at ff_hot against 1.32 V, mostly EN against the bottom plate during the charge share and the OFF node below AVSS at the falling edge of EN. Three attempts were made and recorded, each with EN from a kit buf_2 on DVDD. (1) An rhigh and 19 fF filter on EN, a slower share and a stiffer OFF gave 1.323 V at ff_hot but turn-on of 5.6 ns and 1.358 V at ss_cold. (2) The same with half the filter resistance gave 1.326 V at ff_hot, turn-on of 4.0 ns at ss_cold. (3) The hold device on its own delayed gate (15 transistors) gave 1.371 V. The first cut is kept, and ``tests/test_sw_boot.py`` holds the limit as an expected failure.
- The boosted gate sits about AVDD above the bottom plate, which tracks REF, so Mmain, Mtrack and Mfollow see up to 2.05 V from gate to their body at AVSS at ff_hot (``make sw_boot`` on commit 33dd64e, 2026-12-25), against the 1.65 V to which the kit rates VGS. Three attempts were run with ``make sw_boot`` in scratch copies of the project on 2026-12-25, none of them merged. (1) Cboot cut from 14 um to 8 um a side, so that less of AVDD reaches the gate: 1.81 V at ff_hot, with the largest on-resistance at ss_cold up from 179 to 354 ohm. (2) Cboot of 5 um a side: 1.70 V at ff_hot, still above, with 3.2 kohm at ss_cold, which settles a 5 pF plate over only about five time constants of a clock; so a smaller boost cannot meet the rating and the settling together, since the gate must stay about AVDD above an input of 0.9 V. (3) The bodies of the three devices on BOTTOM, as an isolated p-well of the kit's ``isolbox`` would allow: 1.37 V at ff_hot, within the rating, with 123 ohm at ss_cold and 101.7 ohm at ff_hot, lower than now because the body effect is gone. The third meets the row in the switch bench, but the drawn core holds every switch and dummy in the common substrate. The isolated wells would have to be drawn around each of them and the halving ratio and the whole-ADC rows signed off again on the redrawn core, which was not done, so the switch is unchanged and the row stays pending at 2.05 V.

Noise estimate
--------------

- The kit's cap_cmim has a 55 mohm series resistor, whose noise integrated to 1 THz adds about 34 uV across the pins. Every share is therefore read as charge through a meter, never as a pin voltage.
- A meter cap with a 1e15 ohm DC path made the matrix singular, and DC paths of 1e9 to 1e15 ohm let leakage push held nodes by volts, so the operating points fell back to a transient one. The decks use noiseless 1e7 ohm level resistors and check every operating point.
- A ``save`` list also emptied the noise output, so the decks save everything before the sweeps.
- ngspice's total for a device is not the sum of that device's sources, so the parser uses only the individual sources.
- The averaging fraction of the autozero came out at 0.17 to 0.19 rather than 1/9, because the auxiliary gate and the switches add about 0.23 pF that is sampled along with CA.

Averaging autozero walked away from its first value
---------------------------------------------------

In ``ota_offset`` with mismatch the residual after the first autozero was small (3 sigma 0.118 mV over 8 samples at tt), but it grew after every normal cycle (0.22, 0.33 and 0.42 mV after three), and a 25-cycle run settled at -0.24 and +0.41 mV for two samples. Three bootstrapped switches (CA onto the auxiliary gate, the auxiliary gate onto CS, and CA onto CS) had their tracked side on undriven storage nodes, so at every turn-on the tracking device charged the boost capacitor's bottom plate from CA or CS. The common mode of CS walked from 0.58 V to about 0.40 V and took the auxiliary pair's tail with it. ``sw_boot`` now has a REF pin for the tracking device. REF is the driven side A everywhere except on those three switches, where it is VCM, because the storage nodes sit within a few tens of millivolts of VCM. A scratch copy of the switch with this change settled at -0.007 mV for the first sample.

Noise row: estimate corrected, then three attempts
--------------------------------------------------

The first estimate weighted every frequency from 10 to 600 kHz by 100 and dropped everything below 10 kHz. The noise bench now reads the OTA's charge density at the integrate meter from 100 Hz up, weights it by the kernel of ten integrations one bit period apart, sin^2(pi f N T)/sin^2(pi f T), and by the high-pass of the averaging autozero, and integrates it (``tools/noisesum.py``, tested in ``tests/test_noisesum.py``). The device vectors of ngspice's spectrum were at first summed together with their own sources, which doubled the OTA share; only one vector a device is now kept, and the sum is checked against ``onoise_spectrum``.

Each attempt below was run with ``signoff sim signoff/adc.toml noise --corner ff_hot`` (105 C, the worst corner). The shares are in uV at the input.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - OTA
     - Strobe
     - Autozero
     - Comparator
     - Total
   * - 1
     - CS of three 5 pF units a side (fraction 0.036), an RC filter of 2.4 kohm rppd and 4.4 pF cap_cmim a side in front of the comparator (new cell ``cmpfilter``)
     - 381
     - 88
     - 102
     - 105
     - 462
   * - 2
     - Miller capacitors 1.09 to 3.04 pF, first stage 72 to 140 uA with a 160 um input pair
     - 251
     - 71
     - 51
     - 105
     - 348
   * - 3
     - Miller capacitors 5 pF, first stage 225 uA with a 256 um input pair, Rz 2.4 to 1.6 kohm, the fixed loads 11 to 9 um so that the CMFB share sits near its middle, and comparator integration capacitors 0.86 to 2.65 pF
     - 191
     - 64
     - 33
     - 65
     - 292
   * - 3, on the integrator's schematic without wire loads
     - none
     - 
     - 
     - 
     - 
     - 293

In attempt 2 the input pair's thermal noise integrated over the loop's bandwidth was the largest part of the OTA share (137 uV a device) and flicker the next (82 uV), so the third attempt raised the Miller capacitor rather than the gate area alone. The integration switches' kT/C stays at about 198 uV, so the row is met with little left over. At tt the total is 275 uV and at ss_cold 261 uV (both at 105 C). The averaging fraction is printed by the noise bench and held at 1/16 or less by a row of the project's own configuration.

The third attempt costs 510 uA of AVDD at tt in the OTA, CMFB and bias (ota_loop at tt, integrate), about 610 uW before the comparator and switches. The integrate crossover fell from 34 to 17.7 MHz at tt, with 84 degrees of margin.

Comparator integration time outran its bench
--------------------------------------------

With the larger integration capacitors the comparator's free copy in ``comparator_noise.sp`` had not reached the end of its integration within the 6 ns transient at ss_cold (6.4 ns are needed), and every later line failed. The transient now runs 20 ns.

Power-down current rose with the larger tail
--------------------------------------------

``adc_pd`` at ff_hot gave 5.40 uA against 5 uA after the third noise attempt (3.26 uA before). Feeding the tail from the second stage's power-down header (with the header widened to 400 um and the fixed loads retuned to 13 um) brought the cell to 2.4 uA in an operating point at ff_hot, but the noise bench's integrate, reset and strobe decks and the loop bench then lost their Newton operating points, so the change was taken back.

A power-down operating point of the whole analog part at ff_hot, with every device's current printed, then showed the cause. The 180 um tail carried 3.14 uA, but not at zero VSG. Nothing drove the OTA's IBP line in power-down, so it sat where its 8 um diode passed the 0.14 uA that the bias cell's off output sinks (MOC1 and MO1) leak at ff_hot, 0.17 V below AVDD, and the tail mirrored that 22 times. The bias cell now pulls IBP_OTA and IBP_CMFB to AVDD in power-down with two 1/0.5 um PMOS (MP7 and MP8), as it already did for its own GP. ``adc_pd`` at ff_hot gives 1.83 uA from AVDD and 0.82 uA from DVDD (``signoff sim signoff/adc.toml adc_pd --corner ff_hot``, 2026-12-25), and the planted always-on header raises the AVDD current to 6.3 uA in the same operating point, so the fault is caught again.

Loop bench operating point at ss_cold
-------------------------------------

Holding the integrator and the bias cells, the loop bench found no Newton operating point at ss_cold. The bias cell alone converges and so does the core with ideal bias currents, but not both together, and an on bootstrapped switch has no DC state at all, because its boost capacitor floats. Each boost capacitor is now tied through 10 Mohm to AVDD, as it is charged, and the holding resistors were lowered (100 kohm on the summing nodes, 10 Mohm across CINT, 1 Mohm on the plates). That let ngspice's transient fallback settle (``.option optran``), but only at tt and ff_hot within the time-out; at ss_cold the fallback stopped on the VCMI reference's pnp in the autozero configuration, and the rows stood unmeasured there.

The bench now settles each configuration by a transient operating point first (``optran`` of 20 us in the control section), hands the settled levels of the bias cell, the bias lines, the ports, the summing nodes and the OTA's and CMFB's inner nodes back as ``.nodeset`` guesses, reloads the circuit and solves it by Newton's method from them, with the transient behind gmin and source stepping as the last resort. A first cut that switched the transient off found no operating point in the autozero configuration of the extracted core at ff 105 C with 1.08 V, where Newton's method from the settled levels failed, so the transient came back there; each ac analysis then repeats it, which is slow but gives the figures. Nodesets are released before Newton converges, so they choose the start, not the answer. On the extracted core the sign-off renames the inner nodes to the flat netlist's names; a first cut that guessed only the nodes outside the OTA and CMFB found no operating point in the autozero configuration of the extracted core at tt, so the inner nodes stay, and a node that the netlist lacks stops the bench. With this, ota_loop runs at ss_cold on the schematic (81.5 dB, 79.5 and 67.8 deg, ``signoff sim signoff/adc.toml ota_loop --corner ss_cold``, 2026-12-25) and on the extracted core (78.7 deg, the same command on ``signoff/integrator.toml``), in about 1.5 minutes at ss_cold and 3 minutes at ff_hot on the extracted core, where one run had taken up to 30 minutes before.

VCMI reference's pnp stalled the whole-ADC runs
-----------------------------------------------

The emitter of the pnp in the VCMI reference is fed by a PMOS mirror and carried only the pnp's own 28 fF, so it followed the mirror's gate (0.31 to 0.71 of it, ff_hot to ss_cold) and ngspice's BJT convergence test, which asks Vbe to settle within about 30 uV, cut the step until "timestep too small". The pnp is the only device of the ADC with this test, because the MOS and resistor models are OSDI models. The model has no thermal node, so self-heating was not the cause. A 2 pF cap_cmim from the emitter to AVSS (CE) keeps the emitter within 0.07 of the gate at 100 MHz. VCMI and every bias current are unchanged at all three corners, and bias_start's settling went from 0.547 to 0.629 us at ss_cold. adc_pd and adc_dc at ff_hot ran through at the first attempt with CE, as they also did without it in this session, so the stall itself was not reproduced; the repeat at reltol 1e-4 stays in the runner as a recorded fallback.

On 2026-12-25 the stall came back at tt, in ``adc_wake``'s first run at 10.094 us, the eleventh ns after a falling clock edge of the fourth conversion, when the bit's share and reset draw a current spike. It repeats exactly: copies of that deck stopped at the same time with ``bypass=0`` and with ``itl4=50`` at reltol 1e-3. Without CE the deck ran past that point, and without the 1 Tohm shunt it stopped earlier, at 8.43 us. So the stall is a numerical fragility of ngspice's BJT convergence test that any change of the deck moves, and CE does not cure it. The repeat at reltol 1e-4, which went through, stays the fallback. Running every first attempt at reltol 1e-4 would double the CPU time of every whole-ADC run, and replacing the pnp would change the VCMI reference over the corners, so neither was done.

In the local sign-off run of 2026-12-25 on the design with the drawn filter, the first attempt stalled in ``adc_dc`` at ss_cold (2.433 us) and tt (13.09 us) and in ``adc_wake`` at tt (4.265 us). The ss_cold deck stops within two minutes, so it served for three more trials at reltol 1e-3, run to 3 us. The emitter was steady at 0.819137 V over the last 10 ns before the stop, and the steps had been growing from 0.3 to 1.9 ns, so nothing moved at the pnp. A copy of the kit's pnp model without its base, emitter and collector resistances ran past that point, and so did the unchanged deck with ``abstol=1e-10``. The tt deck with ``abstol=1e-10`` then stopped earlier, at 4.431 us, so neither change is a cure, and the cause is still not found. The pnp is named because it is the only device with a convergence test of its own, and a Newton iteration that fails elsewhere may be reported on it. The repeat at reltol 1e-4 stays the fallback.

A second set of trials looked at the linear solver. ngspice 45 factors the matrix with Sparse 1.3 unless told otherwise. A copy of the ss_cold ``adc_dc`` deck stopped at 2.43349 us after 64 s with Sparse at its default pivot threshold (``pivrel`` 1e-3). With ``pivrel`` 0.1 the same deck ran past that point and stopped at 16.10 us instead, and with ``.option klu`` it ran all 22.5 us and gave the codes 32, 169, 305, 442, 578, 715, 852 and 989. The tt deck with KLU then stopped at 13.0903 us, the moment at which the sign-off's tt run had stopped with Sparse, and the ff_hot deck with KLU stopped at 16.094 us. So the solver's round-off moves the stall but does not cause it, and KLU was not adopted.

A fourth trial capped the time step at 1 ns (``.tran 5n 22545n 0 1n``), since the steps had grown to 1.6 to 1.9 ns before each stop and a shortened copy of the ss_cold deck ran past 2.5 us with the cap (at 0.5 ns too), where it had stopped at 2.43 us without it. The whole ``adc_dc`` bench was then run with the cap on 2026-12-25 (``signoff sim signoff/adc.toml adc_dc`` into ``build/f9``, three corners side by side). ss_cold ran through in 24 minutes with the codes 32, 168, 305, 442, 579, 716, 852 and 990 (INL 0.643 LSB) and tt ran through in 28 minutes, but ff_hot, which had run through without the cap, stopped at 8.92238 us on the same pnp. The cap therefore moves the stall like the other trials and was not adopted; ``tools/adcbench.py`` runs without it.

A fifth trial, run on 2026-12-25 on copies of the first-attempt decks (reltol 1e-3) of the clean-clone CI run of commit 4d04031, reproduced both stalls exactly: ``adc_dc`` at ss_cold stopped at 12.2675 us, and ``adc_offset`` sample 1 at tt at 2.33873 us. A copy of the kit's pnpMPA model with ``irb = 0`` was then tried. This drops the base-resistance modulation, which begins at 1 fA, and takes the base resistance from about RBM to about RB. With it, adc_offset ran through, and adc_dc passed 12.27 us but stopped at 17.5998 us on the same pnp. So this change only moves the stall as well. The project does not alter the kit's model, and nothing of the trial is kept.

A sixth trial, run on 2026-12-26, solved copies of all 26 first-attempt decks of the clean-clone CI run of commit 715b8b5 (``adc_dc`` at three corners, the first runs of ``adc_wake`` and its nine preset runs, the ten samples of ``adc_offset`` and ``adc_pd``) with KLU at reltol 1e-3. 25 ran through. The 24 of them that convert gave the same codes as the CI run, among them ``adc_offset`` sample 1, which Sparse had stopped, and ``adc_pd`` with KLU gave the CI run's 1.8235 uA (``signoff sim signoff/adc.toml adc_pd --corner ff_hot``). ``adc_dc`` at ss_cold stopped at 17.5998 us, 16.5 ns after a falling clock edge, the moment at which the ``irb = 0`` trial had stopped, where Sparse had stopped at 12.2675 us. Copies of that deck then tried five repeats. KLU with ``itl4=50`` stopped at 17.5998 us again, and Sparse with ``itl4=50`` at 12.2675 us again, so more iterations do not help. KLU at reltol 5e-4 stopped at 2.69307 us. KLU at reltol 1e-4 with ``itl4=50`` ran through in 2775 CPU seconds, and KLU at reltol 1e-3 with ``gmin`` raised from 1e-12 to 1e-11 ran through in 1290, giving the codes 32, 169, 305, 442, 578, 715, 852 and 989 (the repeat at reltol 1e-4 of the CI run had 716 for the sixth). Raising gmin adds 10 pA a volt across each junction, which moves a 5 pF plate by 4 uV over a conversion. The whole-ADC runs now solve with KLU first, repeat a stopped run with gmin at 1e-11, then with Sparse at reltol 1e-4 and ``itl4=50``, and fail at a third stop. Each stopped log is kept as ``NAME.stalled1.log`` or ``NAME.stalled2.log``. This picks the cheaper order of attempts; it does not cure the stall.

Every stop so far lies 6 to 17 ns after a falling clock edge, while the comparator regenerates and the bit's share or reset draws its current from AVDD. ngspice's BJT convergence test compares the collector and base currents that the last Vbe predicts with the evaluated ones within reltol, so Vbe must settle within about reltol times VT between Newton iterations (20 to 26 uV at reltol 1e-3), where a node voltage may move 0.8 mV. The XSPICE bridges register no convergence items and the OSDI devices name themselves when they limit, so the pnp named in the message is the device that failed last. Why it keeps failing at steps of 1e-20 s, where its capacitances pin every node, is not found. The finding stays open in the pending list, with the repeats above as the fallbacks, and the bench says on its log that it repeated the run.

Share switch took charge from the shared nodes
----------------------------------------------

The first halving bench on the extracted core (``benches/halving.sp`` in ``signoff/integrator.toml``) read a differential ratio of 0.4979, 0.42 % low, which moves the midscale transition by about four LSB. The share switch's tracking device charged the boost capacitor's bottom plate from C2's node at every turn-on, and that node floats during the share, so C2's side carried a load that C1's dummies do not have. The switch's REF now goes to VCM, as on the storage switches, and the same bench gives 0.49963 (0.073 % low) at tt on the extracted core.

Wake-up error after the larger CS
---------------------------------

With CS at 15 pF a side the averaged correction relaxes over about 20 conversions, so ``adc_wake`` fits CS's change per conversion, presets CS to the fixed point in a second run and takes the settled code there. At tt on the extracted core the first autozero after power-down wrote CS near -354 mV, while the averaged autozero settled near -90 mV, and the first code was 967 against a settled 960 (8 LSB apart on the schematic, 958 against 950). The auxiliary pair could null only 3.7 mV at tt against the bench's 3 mV offset, so it worked near the end of its range, where a small error of the first stage's current needs a large change of CS. With the autozero's range widened to 6.4 mV (see "Autozero range below the wake-up bench's offset") the first autozero writes CS within 7 mV of the averaged fixed point.

CS then moves by only 0.25 mV a conversion, too little for the fit to resolve its fraction from six conversions, and the bench stopped. It now extrapolates the last step with a guessed fraction of 0.04 where every step is below 1 mV, and the preset runs measure the fraction between two points, as before. At tt on the schematic (``signoff sim signoff/adc.toml adc_wake --corner tt``, 2026-12-25) the first autozero left CS at -82.6 mV, the preset runs measured fractions of 0.040 and 0.039 and found the fixed point at -75.8 mV, and the first code was 954 against a settled 952, which meets the 2 LSB row with no margin. The code moves by about half an LSB for each mV of CS, because the residual offset is added about eleven times in a conversion. The remaining 7 mV is the charge that the autozero switches leave on CA alone in the averaged autozero and on CA and CS together in the first one. On the extracted core the row is missed (5, 7 and 3 LSB at tt, ss_cold and ff_hot in the local sign-off run of 2026-12-25): the first autozero leaves CS 13 mV (tt) and 29 mV (ss_cold) from the averaged fixed point, and the preset runs measured a fraction of 0.062 to 0.065 a conversion against 0.04 on the schematic, which suggests that the drawn core adds capacitance on the CA side. No fix is built, and the row stays in the pending list.

A third attempt (run in a separate worktree on 2026-12-25, kept on the local branch ``wake-autozero``, not merged) found two causes. First, the autozero of every conversion lasts 2.5 clocks and does not settle, since the autozero loop crosses over at 1.91 MHz (a time constant of about 89 ns at tt and 150 ns at ss_cold). The averaged loop therefore settles where a 2.5-clock autozero ends (-73.6 mV at tt, -75.1 mV at ss_cold), while the first write after power-down has 1.5 us and settles fully (-82.7 mV at tt, -102.2 mV at ss_cold). Second, the spine of the drawn core ran its trunks in alphabetical order, so the CA, CS and auxiliary-gate nodes lay beside switching nodes (GAM to FBP 60 fF, CAP to CSM 49 fF, CSP to FBM 37 fF, CAM to S_SZ 6.9 fF). The trial ended the wake-up wait with two clocks of closed loop and then an autozero of 2.5 clocks on CA and CS, so the first write settles like every later one, and it put CAP, CAM, CSP, CSM, GAP and GAM after VCM on the spine with an AVSS shield after each pair, which brought those couplings below 0.2 fF (DRC, LVS and extraction clean). Each change alone left a drift of about +0.56 mV a conversion at tt, and both together -0.03 mV. With both, ``adc_wake`` gave 1 LSB at ff_hot, and at tt every code of the first run and of the preset run was 952. At tt and ss_cold the bench then stopped, because its preset run compares CS just after the wake-up with CS in mid-conversion, which differ by about 0.26 mV even at the fixed point, and that swamps steps of a few hundredths of a mV (fractions of -0.29 and -0.0005). ``adc_dc`` at ss_cold on that design stalled on the pnp and its repeat at reltol 1e-4 lost its operating point. So the row is still unmet as signed off, after three recorded attempts, and it stays pending. The bench's fixed-point method and the stall must be mended before the trial can be merged.

Whole-ADC benches on the extracted core
---------------------------------------

With the integrator's layout key in ``signoff/adc.toml`` the whole-ADC benches simulate the extracted core (about 1000 devices and 2800 wiring capacitors) and take about twice their schematic time: ``adc_dc`` at tt ran 25 minutes against 13, and ``adc_wake`` about 33 minutes against 17 for its first run. ``adc_dc`` at tt on the extracted core (``signoff sim`` of a configuration that adds the layout key, 2026-12-25) gave codes of 32, 169, 304, 446, 573, 716, 857 and 1006 against 30, 167, 305, 442, 581, 718, 856 and 993 on the schematic, an INL of 9.05 LSB against 0.667. The step across midscale is 127 codes instead of 139, and the top code is 13 LSB high. Single conversions of the extracted core with chosen couplings grounded in a copy of its netlist showed the cause. The trunks of N1 and N2 (and of N3 and N4) ran side by side in the array channel, with about 100 fF and 126 fF between them. When C1 samples VREFP, N2 still holds the input, so the sampled reference and every later share moved with the input (steps of 255, 125 and 61 mV at +490 mV against 260, 130 and 65 on the schematic). Grounding those two couplings alone brought the steps back to within 0.1 % of the schematic's. The halving bench had not seen it (0.49963 before the fix, 0.49961 after), because it reads only the first share of a conversion, with the input at VCM, while the coupling acts through the input at the first share and through the floating N1 while C2 is reset in later bit cycles, where every step ratio fell to about 0.490. A smaller effect came from the right plates R2 and R4 beside the OTA outputs, which acts as extra feedback of opposite sign for the two polarities.

The array channel now has an AVSS shield between the nodes of each pair, tied to every ground stub that crosses it, and the channels of the right column and the spine keep a quiet trunk between the nodes and keep R2 and R4 away from the outputs. Each pair keeps about 6 fF, most of it inside the sharing switch. A single conversion at +490 mV then gave steps of 258.6, 129.2 and 64.6 mV, and ``adc_dc`` on this core gave an INL of 0.464 LSB at tt, 0.583 at ss_cold and 0.929 at ff_hot (local sign-off run of 2026-12-25, ``signoff run signoff/adc.toml``). In the same run ``ota_offset`` on the extracted core gave a residual offset of -0.082 mV with a sigma of 0.010 mV over the 23 samples that finished before the run was stopped, so the drawn core adds a systematic -0.08 mV that stays well within 0.5 mV.

``adc_pd`` found the bootstrapped switches by their ``sw_boot`` instances, which the flat extracted core does not have, and stopped. It now takes the switches and their sides from the integrator's schematic, which the core matched in LVS, and probes each gate on its flat net (``xsin_p_gate`` for ``xsin_p/gate``), and it stops if the simulated core lacks a net. The fault patch of the OTA's power-down switch, applied to a copy, raised the AVDD current in power-down at ff_hot from 1.83 to 6.33 uA on the schematic (``signoff sim signoff/adc.toml adc_pd --corner ff_hot`` in the patched copy, 2026-12-25), so pd_current catches it on the schematic. With the extracted core in every whole-ADC bench the patch no longer reaches the simulated circuit, because the OTA in the core is drawn by ``layout/integrator.tcl``. In the clean-clone CI run of commit 421a0c0 the patched copy's extraction could not take the schematic's net names, since the layout no longer matched the patched schematic, and adc_pd stopped on the missing gate nets, so the fault was not caught. It stood in the pending list as a listed miss. The slip is now planted in the OTA's schematic and in the layout table drawn from it, as a designer who copied it into the layout would leave it, so LVS matches and the extraction keeps its names. In a patched copy (``signoff sim signoff/adc.toml adc_pd --corner ff_hot``, 2026-12-25) the AVDD current in power-down rose to 6.30 uA against 5 uA, so pd_current catches it again. A slip in the phase generator was tried first, with the enable of the comparator's strobe gate tied to DVDD, so the comparator was strobed on every clock in power-down. It raised the current only to 2.73 uA, because the filter holds the comparator's inputs near ground then and its input pair stays off, so it was not kept as a fault.

Loop bench of the drawn core
----------------------------

The sign-off judges a row of the core's own configuration only on a bench whose every cell is drawn. ``ota_loop`` held the bias cell, the comparator filter and the comparator beside the core, so ota_pm_drawn stayed open although it gave 78.1 to 78.7 deg. The bias generator and the comparator stay schematic in this design. The filter is now drawn on its own (``layout/cmpfilter.tcl``, DRC clean and LVS matched), because it loads the OTA outputs with 4.4 pF behind 2.3 kohm. The core's configuration runs a deck that ``tools/core_deck.py`` makes from ``benches/ota_loop.sp`` at build time, so every loop configuration is still written once. It drops the bias cell and the comparator and feeds the core from ideal currents and a VCMI source at the bias cell's levels for the corner (``signoff sim signoff/adc.toml bias_start`` at tt, ss_cold and ff_hot on 2026-12-25: 10.2, 6.7 and 16.7 uA, and 197, 192 and 211 mV). Each run covers 15 % below and above that level. The comparator's input pair adds about 0.1 pF behind the filter's resistor, against the filter's 4.4 pF, and is left out. The whole-ADC ``ota_loop`` keeps the bias cell, so the rows of ``signoff/adc.toml`` still see its real currents.

On the extracted core and filter the worst differential margin is 76.2 deg at tt, 77.4 at ss_cold and 78.1 at ff_hot, and the CMFB margin 57.6, 61.1 and 56.2 deg (``signoff sim signoff/integrator.toml ota_loop``, 2026-12-25, 649, 619 and 250 s). The halving bench keeps the bias cell, because the ratio moves with it. With the bias cell the ratio error is 0.077, 0.163 and 0.086 % at tt, ss_cold and ff_hot (local ``signoff run signoff/integrator.toml`` of 2026-12-25), and with the ideal currents and VCMI of the loop deck a trial gave 0.011, 0.013 and 0.068 % (``signoff sim signoff/integrator.toml halving`` on a version of the bench with those sources, 2026-12-25). Which of the cell's outputs carries the difference was not isolated, though VCMI, which C2's right plate is reset to, is the likely one. The sign-off therefore reads the stretch row halving_ratio_error as a schematic figure. A first version of the deck ran every corner at 6 and at 18 uA. At ff_hot, 6 uA (36 % of the cell's level there) gave 54.7 deg in hold and 58.5 deg in integration, and at tt 66.4 deg, so the margin falls steeply when the second stage runs far below its corner's current. The bias cell's own spread is much smaller, so that case does not arise in the circuit.

Noise bench on the extracted filter
-----------------------------------

With the filter's layout key in ``signoff/adc.toml`` the noise bench stopped at every corner ("the comparator filter's resistor makes no noise in the strobe deck"), because it looked for the resistor by its schematic name, and the extracted filter names its four resistor segments X0, X1, X4 and X5. The bench now takes the filter's rppd instances from the netlist that it simulates (``tests/test_noise_bench.py``), and it gave 273.5, 258.6 and 291.3 uV at tt, ss_cold and ff_hot, as on the schematic filter.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the specification's ranges through ``mk/crossings.toml`` and writes ``build/crossings/summary.txt``. ota_loop and adc_pd simulate the extracted core there. Its run of 2026-12-25 on the shielded core that commit 34fd839 holds, with the machine shared with other runs, gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota_loop gain, PM, CMFB PM
     - noise total, comparator, fraction
     - adc_pd
     - sw_boot terminal, gate-body
     - bias_start settling, VCMI
   * - ss, 1.08 V, 105 C, wcs
     - 76.89 dB, 79.11, 60.28 deg
     - 258.6, 47.1 uV, 0.0407
     -
     - 1.154, 1.902 V
     - 0.5744 us, 194.2 mV
   * - ff, 1.32 V, -40 C, bcs
     - 85.84 dB, 77.02, 54.25 deg
     -
     -
     - 1.368, 2.082 V
     - 0.3571 us, 202 mV
   * - ff, 1.08 V, 105 C, bcs
     - no figure in 30 min; 76.93 dB, 78.14, 57.61 deg with KLU
     - 286.6, 64.44 uV, 0.0425
     - 1.636 uA
     - 1.119, 1.856 V
     - 0.5152 us, 204.9 mV
   * - tt, AVDD 1.32 V, DVDD 1.08 V
     - 82.83 dB, 78.18, 57.48 deg
     -
     -
     - 1.345, 2.091 V
     - 0.4866 us, 199.1 mV
   * - tt, AVDD 1.08 V, DVDD 1.32 V
     - 79.45 dB, 78.08, 58.2 deg
     -
     -
     - 1.392, 1.895 V
     - 0.5208 us, 195.3 mV
   * - ff, 105 C, AVDD 1.32 V, DVDD 1.08 V
     - 79.16 dB, 78.46, 56.35 deg
     - 288.5, 63.44 uV, 0.0425
     - 1.849 uA
     - 1.343, 2.035 V
     - 0.4395 us, 210.9 mV
   * - ff, 105 C, AVDD 1.08 V, DVDD 1.32 V
     - no figure in 30 min; 76.93 dB, 78.14, 57.61 deg with KLU
     - 289.1, 65.84 uV, 0.0425
     - 1.636 uA
     - 1.362, 1.859 V
     - 0.5149 us, 204.9 mV
   * - ss, -40 C, AVDD 1.08 V, DVDD 1.32 V
     -
     -
     -
     - 1.474, 1.92 V
     -
   * - ss, 1.08 V, -40 C, bcs passives
     - 80.45 dB, 77.6, 54.11 deg
     -
     -
     - 1.178, 1.905 V
     - 0.4392 us, 195.8 mV
   * - ff, 1.32 V, 105 C, wcs passives
     - 79.92 dB, 79.24, 61.04 deg
     - 265.9, 58.66 uV, 0.041
     - 1.824 uA
     - 1.364, 2.077 V
     - 0.4708 us, 203.6 mV

bias_start settles within 0.36 to 0.57 us at every crossing, and the noise row and the power-down current hold at every crossing where they were run. The CMFB's phase margin fell just under 55 deg at ff with 1.32 V at -40 C (54.25 deg, in the configuration that starts the first integration) and at ss -40 C with bcs passives (54.11 deg, in the hold configuration), where the fast CMFB loop meets the least load. Three attempts were run at those two crossings on 2026-12-25 (``make build/crossings/ota_loop_ff_cold.txt build/crossings/ota_loop_ss_cold_fast_passives.txt`` in scratch copies of commit 33dd64e, extracted core). (1) The CMFB's bias current 50 % higher (MOC2 of the bias cell 12 um wide instead of 8): 54.13 and 54.06 deg. (2) The current 31 % lower (5.5 um): 54.38 and 54.17 deg. So the amplifier's current hardly moves the margin, which its diode load keeps at a fixed gain. (3) The bypass capacitors across the sense resistors from 11.5 to 14 um a side (0.2 to 0.29 pF), which moves the sense zero down towards the crossover: 55.47 and 55.48 deg, with the differential margin at 76.96 and 76.95 deg and the drawn core clean in DRC and LVS. The third is adopted in the CMFB schematic and the core's layout script; the table above keeps the figures of the earlier run. The loop bench found no figure within its 30 minutes at ff 105 C with 1.08 V and with DVDD alone at 1.32 V, where Newton's method from the settled levels failed and each ac analysis fell back to a 20 us transient. Once the bench solved with KLU, both crossings gave 76.93 dB, 78.14 deg and 57.61 deg (section "OTA offset sample that did not finish"); the other crossings' loop figures in the table come from the earlier runs with Sparse 1.3. The switch stress is above the kit's ratings at most crossings, as it is at the corners. These misses stand in the pending list.

OTA common mode latched low in three mismatch samples
-----------------------------------------------------

The CI run of 2026-12-24 missed ota_offset_az with 2.76 mV at 3 sigma. Twenty-seven of the 30 samples settled within 0.02 mV, and samples 16, 23 and 25 read about the raw offset after every autozero. The first reading blamed the bias generator, and a larger auxiliary pair (tail four times) was tried and taken back. A rerun of sample 25 with the bias and OTA nodes saved showed that the bias generator was steady (GN 0.273 V, GP 0.688 V throughout) and that the OTA's outputs sat at AVSS from the first microsecond, before any autozero. The PMOS loads on TOPP and TOPM must supply the folding branch (the sink's 125 uA less half the 225 uA tail, about 12.5 uA) plus the auxiliary pair's 2.6 uA. The fixed part of the load gave 11.25 uA of those 15 uA, and the CMFB's part can only add current. In the three samples the sink and tail mismatch took the need below the fixed part, the CMFB's loads turned off, and the output common mode latched low. The autozero then drove the auxiliary gates to AVSS as well.

The fixed loads are now 4/1 um (4.7 uA) and the CMFB loads 10/0.5 um, so the CMFB's part carries most of the load current and covers the mismatch. The wider CMFB loads doubled the common-mode crossover and took cmfb_pm at tt from 70.5 to 59.2 degrees in the first configuration, so the CMFB's sense pair went from 5/1 to 2/2 um, which gives 65.1 degrees (``ota_loop`` at tt). ``ota_offset`` at tt then settled every one of its 30 samples, with -0.015 mV at 3 sigma, and -0.037 to +0.036 mV after the change of the auxiliary pair below (``signoff sim signoff/adc.toml ota_offset --corner tt --samples 30``, 2026-12-25).

Autozero range below the wake-up bench's offset
-----------------------------------------------

``adc_wake`` missed wakeup_error with 7 LSB at tt. The first autozero after power-down wrote CS to -354 mV differential, while the averaged autozero relaxed toward -90 mV. The bench gives the OTA's input pair a 3 mV offset, and the auxiliary pair could null at most 3.7 mV at tt and 2.5 mV at ss_cold, because its 5.2 uA tail was small against the 2.1 mS of the main pair after the noise redesign. With 3 mV the auxiliary pair ran deep into compression, so the direct write and the averaged loop settled at different points. The auxiliary tail now carries 10.4 uA, and the auxiliary pair went from 20/2 to 4/2 um, so its transconductance stays near a 32nd of the main pair's (for the autozero's noise) while the range grows to 6.4 mV at tt, 4.0 mV at ss_cold and 9.3 mV at ff_hot (a scratch operating-point sweep of the OTA and CMFB with ideal 10 uA bias currents at tt, 6.7 uA at ss_cold and 16.7 uA at ff_hot, as the bias cell gives them).

The narrower auxiliary gates lowered the averaging fraction from 0.037 to 0.027, so the autozero's high-pass let more flicker noise through and noise_total at ff_hot rose to 304 uV. CA went from 14.1 to 19 um a side, which gives a fraction of 0.0425 and 291.3 uV at ff_hot (``signoff sim signoff/adc.toml noise --corner ff_hot``, 2026-12-25).

Noise bench details met on the way
----------------------------------

- ngspice numbers every noise run's plots on (noise1, noise2, then noise3 and so on), so a spectrum written with ``setplot noise1`` after other sweeps was the first sweep's, which starts at 10 kHz. The spectrum sweep now runs first in its deck and clears the plots after it.
- The noise decks rebuild the integrator from its netlist, and after the OTA outputs and the feedback side became separate ports the CMFB's sense was left open there, which put the output common mode 0.6 V low. The decks now join FBP and FBM to the outputs, as ``adc_analog`` does.
- With the comparator filter in place the autozero and reset decks lost their Newton operating points at ff_hot. ``.option itl1=1000`` and starting guesses for the filter's outputs bring them back; a deck whose operating point falls back to a transient one still fails.
- The estimate rewrites the schematic's switches into each phase's states, so it cannot read an extracted netlist, whose devices are renumbered. The noise bench reads the integrator from its schematic netlist and lists only the schematic cells that it holds.

Behavioural model and its parameters
------------------------------------

The model (``model/sar_model.py``) follows the conversion half-circuit by half-circuit and takes every parameter from block decks of the same corner and, in a mismatch sample, of the same sample. ``tools/blockparams.py`` runs them for the model bench and for adc_dc, which compares the model's codes with the transistors' on its eight DC points with the model's noise off, because the transient is noiseless.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
   * - input gain, first DAC step, share ratio on the shared nodes, offset of the release and the bit-1 integration
     - ``transfer.sp``: the integrator core, bias cell, filter and comparator through the converter's own front end (first autozero, sample, release, bit 1, reset, share, first step) at +0.25 V and -0.25 V
   * - OTA gain and loop crossover (settling error over one clock)
     - ``ota_loop.sp``, integrate configuration only
   * - comparator offset
     - ``comparator_check.sp``, the mean of a rising and a falling ramp
   * - noise shares, unit capacitance
     - the noise bench's decks at 105 C, at the corner's process and supply

The model's DAC span is the first step over the share ratio and the input gain, so the model integrates the DAC with the gain that the core gives it relative to the input. At ss_cold on the extracted core (decks run by hand on 2026-12-25) the transfer deck gave an input gain of 0.99468, a first step of 260.505 mV and a share ratio of 0.50014, so the DAC sees 0.7 % more gain than the input. The coupling of SP to OM (23 fF) and of SM to OP (49 fF) in the drawn core adds 0.4 to 0.9 % to CINT, which is the size of the input's loss, but why the DAC step does not lose as much was not found. The transistors show the same in adc_dc at ss_cold (input gain 0.9945, first step 260.6 to 261.2 mV, read from the integrator output of that run).

Model agreement took three attempts, each judged against adc_dc's codes at ss_cold on the extracted core (32, 169, 305, 442, 578, 716, 852, 989):

1. The share ratio from the halving deck (0.49919) and the nominal span of 0.52 V gave 30, 168, 306, 445, 582, 721, 859, 998, up to 9 LSB apart. The model's gain was +0.29 % where the transistors' is -0.86 %.
2. The span and ratio from the transfer deck brought the gain to -0.6 % and the difference to 4 LSB. The rest was the comparator offset of 2.64 mV that the comparator deck read at ss_cold.
3. That reading came from a rising ramp alone. With a falling ramp as well the offset is -0.001 mV at tt and at ss_cold, and the 2.64 mV (0.42 mV at tt) is hysteresis that the last decisions leave on the comparator's inputs. With the mean offset the model gave 32, 168, 305, 442, 579, 716, 853, 990, within 1 LSB of the transistors.

The model does not include the hysteresis. The halving deck still reads 0.49919 at ss_cold, against 0.50014 on the transfer deck's shared nodes. Starting the halving sequence 1.5 us later gave the same ratio to six digits, so VCMI's settling does not explain the difference, and it remains unexplained.

With the parameters of attempt 3 (ss_cold, no mismatch) the model gives an SNDR of 58.98 dB, an ENOB of 9.505, an SFDR of 76.99 dB, and a DNL of 0.80 LSB and INL of 0.66 LSB from the code density of a ramp (computed on 2026-12-25 from the parameter file that these decks give). The model bench runs the decks again in each of its ten mismatch samples. The parameters of one run take about 17 CPU minutes at ss_cold, of which the transfer deck takes 8.5 and the loop deck 5.

The first clean-clone CI run that reached the model bench (commit 83aa851, 2026-12-25) stopped in all ten samples: the loop deck's guard found the output common mode 61.5 mV from VCM in two samples, and the noise decks' guards found the outputs 23 to 86 mV off in the other eight, since a sample's raw offset moves the OTA held in those configurations. The transfer deck ran through in every sample. The share ratio, the residual offset and the comparator offset now come from the sample's own transfer and comparator decks, as the sample's mismatch sets them, while the loop and noise decks run on the corner's plain models (``nominal_header`` in ``tools/blockparams.py``), because the gain, the crossover and the noise shares hardly depend on mismatch.

The same run compared the model with adc_dc at every corner for the first time. At tt the model gave 29, 166, 304, 441, 579, 716, 854, 992 against the transistors' 29, 166, 304, 441, 578, 716, 854, 992 (1 LSB), and at ss_cold 32, 168, 305, 442, 579, 716, 853, 990 against 32, 169, 305, 442, 578, 716, 852, 989 (1 LSB). At ff_hot it gave 26, 164, 302, 440, 578, 716, 854, 992 against 28, 165, 303, 440, 579, 717, 855, 993, 2 LSB apart at -0.49 V, against the limit of 1.5 LSB. The transistors' INL at ff_hot is 1.036 LSB, the largest of the three corners. Shifting the model's input by 0.5 to 1 mV brings the largest difference to 1 LSB (computed from that run's parameter file), so most of it is an offset of under 1 LSB that the model's residual and comparator offsets miss at ff_hot, and the rest a bend at the negative end that the model's input transfer, measured at +0.25 and -0.25 V only, is linear through. Measuring the input transfer at more points would cost about 3.5 CPU minutes a point at ff_hot and was not done, so the row stays pending at 2 LSB after the three recorded attempts above.

The planted share-switch slip lowers the share ratio. On the transfer deck at ss_cold on its extracted core it gave a ratio of 0.49860 against 0.50014 and a first step of 259.68 mV against 260.51 mV, and the model's SNDR fell from 58.98 dB to 55.0 to 55.3 dB over five noise seeds without mismatch (run by hand on 2026-12-25). The halving deck read 0.49778 against 0.49919.

OTA offset sample that did not finish
-------------------------------------

In the clean-clone CI run of commit 4d04031 (2026-12-25) the ``ota_offset`` deck of mismatch sample 26 at tt ran into the bench's 30-minute limit, so the row had no figure and failed. The other 29 samples gave -0.096 to -0.049 mV after autozero. The same sample had also run for more than 29 minutes in the CI run of commit 83aa851. Copies of the deck with the CMFB bypass at 0.29 pF and at 0.2 pF both ran past 30 minutes, so the wider bypass was not the cause. The pending row then written for it was keyed ``adc:spec:ota_offset``, the bench's name, while the sign-off's items are the rows ``ota_offset_az`` and ``ota_offset_raw``, so it covered nothing, and the CI run of commit 74d582a ended SIGNOFF FAIL on the row. A pending key names a row of the limits file; the row was removed once the sample finished.

Cause: copies of that sample's deck run to 2 ns, 50 ns, 0.25 us and 1.5 us (2026-12-25, one thread each) spent about 330 s before the first time point. Sample 25 needed 16 s for the same 10 ns. In sample 26 dynamic and true gmin stepping failed on the power-down operating point, and Sparse 1.3 reached it only by source stepping. The transient that followed took the same time points as sample 25 (444 and 447 to 0.3 us), but ``rusage all`` showed 106 s of LU factorisation against 7.4 s, with load times of 7.7 and 6.5 s. The pivot order that the stepping left behind made every factorisation about 14 times dearer, and the copy run to 1.5 us took 717 s on the loaded machine, so the whole 6.4 us ran past 30 minutes.

Fix: the deck now solves with KLU (``.option klu``), which orders the matrix by AMD. With KLU, sample 26 found its operating point by dynamic gmin stepping and ran the whole deck in 101 s. Sample 25 gave the same figures as the CI run to six digits (-0.0947811 against -0.0947809 mV), in 111 s, where a sample had taken about 4 minutes in the CI run. ``signoff sim signoff/adc.toml ota_offset --corner tt`` (2026-12-25, four cores, the extracted core and filter) then finished all 30 samples. They gave -0.096 to -0.049 mV after autozero, sample 26 -0.074 mV, and a 3 sigma band of -0.111 to -0.046 mV against 0.5 mV.

``ota_loop`` at the crossings ff 105 C with AVDD at 1.08 V and DVDD at 1.08 or 1.32 V had given no figure within 30 minutes. Its operating points fall back to transient ones there. ``benches/ota_loop.sp`` now solves with KLU as well. ``signoff sim mk/crossings.toml ota_loop --corner ff_hot_low,ff_hot_dvdd_high`` (2026-12-25, extracted core) finished at both crossings, with a DC gain of 76.93 dB, a differential margin of 78.14 deg and a CMFB margin of 57.61 deg at each. ``signoff sim signoff/adc.toml ota_loop --corner tt,ff_hot,ss_cold`` with KLU gave 79.1566 dB, 78.0624 deg and 57.5296 deg as worst figures, where the CI run of commit 4d04031 had 79.1566 dB, 78.0638 deg and 57.5297 deg. The drawn core's deck made from it (``tools/core_deck.py``) leaves KLU out: with KLU, its autozero operating point failed at tt with "timestep too small" (``signoff sim signoff/integrator.toml ota_loop --corner tt``, 2026-12-25), so that deck keeps Sparse 1.3, as before.

Sequencer testbench, reset test and flow
----------------------------------------

The sequencer's testbench (``tests/logic/sar_logic_tb.sv``) runs ``rtl/sar_logic.sv`` against an ideal real-valued model of the integrator, driven only by the sequencer's enables, and compares 109 codes with the ideal converter's, among them both ends of the range and a third of an LSB either side of zero and of several bit transitions. It also checks VALID at every load with the decision held at 0 and at 1, READY after the wake-up wait, PD pulses of one clock and of 10 us, and PD released at 16 points across the clock period. ``make logic`` gave ``failures = 0`` and ``reset_unknowns = 0`` (630 checks) on 2026-12-25. The planted slip in the decision index gives 100 failures. The ideal model samples and autozeroes at once, so it cannot see a missing reset of C2 in clock 1 or a shortened autozero, which the transistor benches judge.

``make flow`` takes the sequencer through the kit's stock OpenROAD flow at 12 MHz with a 5 % derate in about 80 s on two cores. On 2026-12-25 it routed with no violation, with setup slack of 19.820 ns at the slow corner (``sg13g2_stdcell_slow_1p08V_125C``) and 20.350 ns at the fast one (``sg13g2_stdcell_fast_1p32V_m40C``), and hold slack of 0.373 and 0.097 ns. The outputs must settle a quarter period after their launching edge, which sets the setup slack. PD is false-pathed because every register it clears loads its own reset value while the synchroniser still holds the sequencer in park. Both corners share the flow's one nominal RC extraction, and the flow's KLayout DRC was not run. The routed outputs that drive the phase generator switch 0.302 ns (fast) to 0.893 ns (slow) after the clock.

Sign-off CI over its two hours
------------------------------

The clean-clone CI runs of commits 4d04031, 1c4d9e6 and 715b8b5 took 2 h 9 min, 2 h 3 min and 2 h 23 min on 8 cores, over the two hours within which the project's CI must finish, so none of them could land. In the run of 715b8b5 the adc configuration's rows took 5067 s and its faults 3452 s, and the times of its run folders showed four causes. (1) ``adc_dc`` at ss_cold set the length of the rows: its first attempt stopped on the VCMI reference's pnp at 12.2675 us after 1283 s, and its repeat at reltol 1e-4 took 3286 s before the model's block decks. (2) The transfer deck took 398 of the 614 s of a model sample at ss_cold, and the share-switch fault reruns the ten samples of the model bench on the two cores that the sign-off gives each of its three faults (3448 s), while the other six cores stood idle. (3) The integrator's sign-off ran beside the adc configuration's rows, so 11 to 16 simulations shared the 8 cores for its first 1353 s. (4) Every whole-ADC run factored its matrix with Sparse 1.3.

Fix (commit 9c72c0f): the transfer deck solves with KLU, which took 194 CPU seconds against 434 for a copy at tt and gave the same gain, step and share ratios to five digits at every corner and in a mismatch sample. The whole-ADC runs solve with KLU first (314 against 380 CPU seconds for the first 6.4 us of ``adc_dc`` at tt) and repeat a stopped run with gmin raised, then at reltol 1e-4 (section "VCMI reference's pnp stalled the whole-ADC runs"). ``make signoff`` starts the integrator's sign-off once the adc run has begun its faults, or has ended, so that it uses the cores that the faults leave idle. No bench, limit or circuit changed otherwise. The clean-clone CI run of commit 9c72c0f then took 1 hour 36 minutes (5732 s, 2026-12-26 21:52 to 23:28 UTC) and ended with ci_rc=0: the adc configuration's rows took 3516 s and its faults 2150 s, and the integrator's rows took 774 s beside those faults. Its first attempts stopped in ``adc_dc`` at ss_cold and in the first preset run of ``adc_wake`` at ss_cold, and both repeats with gmin raised went through.

The landing CI run of commit bbeb203, whose code equals that of 9c72c0f, then did not finish within the two hours. The part of its log that came back ends where ``make signoff`` was stopped, before the sign-off prints anything, so which runs set its length was not seen. A slower machine would do it: on 2026-12-27 the same decks took 1.4 to 1.9 times as long here as in the run of 2026-12-26 (the transfer deck of ss_cold mismatch sample 3 took 323 CPU seconds against 225 s of wall time under full load). So would a repeat that stops again, which the sign-off's fallbacks pay for with a run at reltol 1e-4.

Fix: the block decks stop paying for steps and iterations that set no figure. Copies of the CI run's decks were run by hand (2026-12-27) with and without each change. (1) ``ota_offset`` capped its steps at the default 1 ns and ``comparator_check`` at 0.1 ns, and most steps were set by the cap: with caps of 5 ns and 0.5 ns, mismatch samples 5 and 26 of ``ota_offset`` moved no offset by more than 0.04 uV, and ``comparator_check`` in ss_cold sample 3 moved its delay by 0.001 ns and its offset by 0.09 mV, under the 0.2 mV step of its ramp. The transfer deck keeps its cap of 1 ns, since a 2 ns cap moved the share ratio of ss_cold mismatch samples 1 to 4 by up to 1.6e-5, and 5 ns that of sample 3 by 9e-5, against ratios 5e-5 to 2.3e-4 above one half. (2) ``ota_loop``, ``transfer`` and ``ota_offset`` allowed 1000 Newton iterations, and every operating point that gmin stepping solved in the end first spent all of them, up to half of each deck's time; with ngspice's default of 100 the figures were the same, in ``ota_loop`` at every corner on the whole loop, and in the transfer deck in ss_cold sample 3, while copies at tt and ff_hot gave the last CI run's figures to four digits (these three with steps capped at 2 ns). The noise decks keep 1000, without which their operating point falls back to a transient one, and so does the drawn core's loop deck, whose stepping failed more often at ss_cold with 100 and fell back to transients. (3) ``ota_loop`` settles by a transient of 50 ns steps instead of 10 ns. (4) In ``ota_loop`` each loop's two AC runs follow one another, so that the model's loop deck breaks the differential loop alone, since the model reads no common-mode figure. With (2) to (4), every figure of ``ota_loop`` at tt, ss_cold and ff_hot, on the whole loop and on the drawn core, came out as in the CI run of 9c72c0f to six digits, but for the drawn core at ss_cold, where the phase margin of configuration first at the low bias moved from 78.711 to 78.709 deg. The model's transfer deck with a 2 ns cap went from 249 to 113 CPU seconds and its loop deck from 200 to 65 in ss_cold sample 3, and mismatch sample 5 of ``ota_offset`` from 223 to 78. The clean-clone CI run of commit de73e57 then took 1 hour 12 minutes (4313 s, 2026-12-27 04:16 to 05:28 UTC) and ended with ci_rc=0: the adc configuration's rows took 2551 s and its faults 1701 s, and the integrator's rows took 654 s beside those faults. Its first attempts stopped at the same two places as in the run of 9c72c0f, and both repeats with gmin raised went through. Against the run of 9c72c0f, the figures of both configurations moved only in the OTA offset's 3-sigma bands (by under 0.05 uV) and in five of the model's ten samples (SNDR by 0.01 dB, SFDR by up to 0.8 dB, DNL and INL by up to 0.016 LSB), which put its best SNDR, ENOB and SFDR at 59.26 dB, 9.552 and 83.70 dB against 59.27 dB, 9.553 and 83.72 dB.

Run times
---------

The whole-ADC benches simulate the extracted core, which roughly doubles their time, and a run that stops on the VCMI reference's pnp is repeated. The wall times below come from the clean-clone CI run of commit de73e57 (2026-12-27, 8 cores), read from the times of each run's files. Eight simulations shared the cores while the adc configuration's rows ran, and the integrator's rows ran beside the adc configuration's faults. Every ngspice run is single-threaded, so each figure is an upper bound of the run's CPU time. The crossing runs' CPU times, measured with GNU time, are in ``build/crossings/summary.txt``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds
     - What one run simulates
   * - adc_dc
     - 1591 at tt, 2488 at ss_cold (the first attempt stopped after 902 s and the repeat with gmin raised went through), 1663 at ff_hot, each with the model's block decks, which took 333 to 362
     - wake-up wait and ten conversions (22.6 us)
   * - adc_wake
     - 1314 at tt, 1318 at ss_cold (one preset run stopped and was repeated), 1386 at ff_hot, of which the first run took 720 to 805
     - wake-up wait and six conversions, then up to three runs of one conversion from the fixed point of CS
   * - adc_offset
     - 165 to 202 a sample, ten samples at tt
     - wake-up wait and one conversion, one mismatch sample
   * - adc_pd
     - 47 (ff_hot, its only corner)
     - 3 us in power-down
   * - ota_loop, whole ADC
     - 296 at ff_hot, 415 at ss_cold, 380 at tt
     - AC loop gains in four configurations, each first settled by a transient
   * - ota_loop, drawn core
     - 214 at ff_hot, 651 at ss_cold, 513 at tt
     - the same at two bias levels
   * - halving
     - 50 to 63
     - the first share of a conversion on the drawn core
   * - ota_offset
     - 69 to 103 a sample, 30 samples at tt
     - the autozero loop over 6.4 us, one mismatch sample
   * - noise
     - 88 to 100
     - the .noise runs of every event at 105 C
   * - bias_start
     - 6 to 7
     - release, supply ramp and PD pulse
   * - model
     - 328 to 360 a sample at ss_cold, of which the transfer deck took 186 to 232
     - the block decks of one mismatch sample, then the model's tone and ramp in under a second
   * - logic
     - under 1
     - the sequencer's testbench and reset test in Icarus
   * - flow
     - 73
     - the stock OpenROAD flow of the sequencer and its timing at each corner
   * - sw_boot
     - 11 to 14 CPU seconds at the crossings
     - the switch stress, run by ``make sw_boot`` and the tests

The clean-clone CI run of commit de73e57 took 4313 s, under the two hours within which the project's CI must finish but over the 30 minutes aimed at; the section "Sign-off CI over its two hours" gives its parts and the earlier runs that took longer. ``adc_dc`` at ss_cold, with its stopped first attempt, was the longest run of the adc rows, and the share-switch fault's ten model samples, two at a time, made up the faults' time. That run ended as the runs of 715b8b5 and 9c72c0f had: the integrator in SIGNOFF PASS, and the adc configuration in SIGNOFF OPEN with wakeup_error and model_agreement as its only misses, both on the pending list, and every planted fault caught. The last two CI runs that landed took 3652 s and 6579 s, and the landing run of bbeb203 did not finish within two hours.
