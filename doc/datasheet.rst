boxwood-sar datasheet
=====================

boxwood-sar is a 10-bit, 500 kS/s successive-approximation ADC on IHP SG13G2. It is delivered as a hard macro built from sg13_lv devices and runs from AVDD and DVDD of 1.08 to 1.32 V over -40 to 105 C. Its DAC is a fully differential switched-capacitor integrator with four equal 5 pF units. The references halve by charge sharing at every bit, and the OTA integrates each step onto a 5 pF capacitor. The OTA is autozeroed at every sample, and the stored correction is averaged over many conversions. The input capacitance is one 5 pF unit on each input pin during sampling. You supply the references (VREFP, VREFM, VCM) and the 12 MHz clock from the board.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - AVDD, AVSS
     - supply
     - analog supply (1.08 to 1.32 V) and ground
   * - DVDD, DVSS
     - supply
     - sequencer, phase generator and switch drivers (1.08 to 1.32 V)
   * - VINP, VINM
     - input
     - differential input, 1.0 Vpp full scale, common mode VCM plus or minus 50 mV
   * - VREFP, VREFM
     - input
     - VCM + 0.26 V and VCM - 0.26 V, symmetric about VCM within 10 mV
   * - VCM
     - input
     - 0.6 V
   * - CLK
     - input
     - 12 MHz conversion clock
   * - PD
     - input
     - power-down, active high, asserted asynchronously and released synchronously
   * - DOUT[9:0]
     - output
     - offset-binary code (512 at zero differential input)
   * - VALID
     - output
     - one-clock strobe at every load of DOUT
   * - READY
     - output
     - high from the first valid code after PD is released

Timing of one conversion
------------------------

A conversion takes 24 clocks, and conversions follow each other without a gap. C2 and C4 sample the input while C1 and C3 sample the references, and the OTA autozeroes onto CA. The input is integrated over two clocks for the first decision. Each of the nine following bit cycles resets C2 and C4, shares the charge of C1 and C3 with them, and integrates the result with the sign of the previous decision. The steps are therefore 0.26 V, 0.13 V and so on down to one LSB of 1.016 mV. The comparator decides half a clock after each integration, at the falling edge of CLK, and the sequencer registers the bit at the next rising edge.

.. list-table:: Clocks of one conversion
   :header-rows: 1

   * - Clock
     - Phase
   * - 1
     - reset, then the decision on bit 10 of the previous conversion at the falling edge
   * - 2
     - sample, autozero starts
   * - 3, 4
     - autozero, ending at the falling edge of clock 4 with the averaging share onto CS
   * - 5, 6
     - bit 1, the input integrated with a fixed sign
   * - 7 to 23, odd
     - reset in the high half, share in the low half, decision at the falling edge
   * - 8 to 24, even
     - integration with the sign of the previous decision

.. image:: plots/conversion_timing.png

The figure is drawn by ``make timing_plot`` (``tools/timing_plot.py``), which runs the sequencer ``rtl/sar_logic.sv`` in Icarus Verilog with a fixed decision stream for the code 0x2D5 and reads back the VCD. The upper strip shows the wake-up after PD is released. The lower part shows the first conversion after the wake-up (clocks 1 to 24) and clocks 1 and 2 of the next one. The enables are those at the sequencer's outputs. The phase generator gates the high-half enables (EN_RST_H, EN_AZ_H) with CLK high and the low-half enables (EN_SHR_L, EN_CMP_L) with CLK low, and it adds the non-overlap and bottom-plate delays, so the switches move a few nanoseconds after the edges shown. DOUT reads 000 in this conversion because it is the first after the wake-up.

Output timing
~~~~~~~~~~~~~

The code of a conversion is complete at clock 1 of the next one. It is loaded onto DOUT at the rising edge that starts clock 2 of the next conversion, and VALID is high for exactly that clock. DOUT then holds for 24 clocks until the next load. VALID pulses at every load, whatever the code. The input is sampled at the rising edge that ends clock 2, when EN_SMP falls, so the code appears on DOUT 23 clocks (1.92 us) after its sampling instant.

To capture the code, register DOUT at the rising edge of CLK at which VALID is high (the edge that starts clock 3). DOUT is then stable for a whole clock before that edge and 23 clocks after it. DOUT, VALID and READY change after the rising edge of CLK by the sequencer's clock-to-output time.

Clock requirements
~~~~~~~~~~~~~~~~~~

CLK must run at 12 MHz for 500 kS/s. Both halves of the clock carry phases (reset in the high half, share and strobe in the low half), so the characteristics below hold for a 50 % duty cycle. The whole-ADC benches drive CLK at 12 MHz with 50 % duty cycle and 0.5 ns edges through 50 ohm. Other frequencies and duty cycles have not been simulated. CLK must run while PD is released, because the release passes through two flip-flops on CLK.

Power-up and power-down
-----------------------

PD is the only reset. You must hold PD high while AVDD and DVDD rise, and release it only when the supplies, the references and CLK are stable. While PD is high, the bias, the OTA and the comparator are off, the sequencer is held in reset, and every capacitor plate is parked on AVSS or VCMI.

.. list-table:: Outputs while PD is high
   :header-rows: 1

   * - Output
     - State
   * - DOUT[9:0]
     - 0
   * - VALID
     - low
   * - READY
     - low

After PD falls, the sequencer counts rising edges of CLK from edge 1, the first edge after the release.

#. Edges 1 and 2 pass the release through two synchronising flip-flops.
#. From edge 3 the sequencer waits 24 clocks (EN_WAKE high). The bias and the OTA settle, and the first autozero writes CA and CS together, so the storage capacitors start from a fresh correction.
#. The first conversion starts at edge 27 and the second at edge 51.
#. At edge 52 the code of the first conversion is loaded onto DOUT, VALID pulses and READY rises.

READY and the first VALID therefore come 4.25 to 4.33 us after PD falls, depending on where PD falls within the clock period. READY stays high until PD is asserted again.

Note that the first code after a wake-up does not meet the specification's 2 LSB against the settled code. On the extracted core it is 5 LSB away at tt, 7 LSB at ss_cold and 3 LSB at ff_hot, because the first autozero leaves CS away from the fixed point of the averaged autozero. The error decays as the averaged autozero converges over the following conversions, but the number of conversions until the code is within 2 LSB has not been measured. If your application needs codes within 2 LSB right after a wake-up, discard the first codes after each release of PD and find how many in your own system.

PD can be asserted at any time. It acts at once without waiting for CLK, and the conversion in progress is lost. CLK may keep running in power-down. The power-down current in the table below was measured with CLK running.

Characteristics
---------------

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, ss devices, wcs passives) and ff_hot (1.32 V, 105 C, ff devices, bcs passives). Minimum and Maximum span the corners that the row is run at, and Typical is the tt figure. A single figure goes in the column that the specification limits. A dash means that no figure is quoted for that column.

The Source column says what was simulated. Extracted core means the whole ADC with the integrator core and the comparator filter from their extracted layouts, and the bias cell and the comparator as schematics. Schematic means the OTA, CMFB, bias cell and comparator as schematics with the extracted filter. The sign-off run is the clean-clone CI run of commit de73e57 (``.ci/run``, 2026-12-27 04:16 to 05:28 UTC), which makes ``signoff run signoff/adc.toml`` (SIGNOFF OPEN) and ``signoff run signoff/integrator.toml`` (SIGNOFF PASS). Later commits change only documents and comments. The noise rows are run at 105 C with the process and supply of each corner, and their figures are estimates from .noise, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - Minimum
     - Typical
     - Maximum
     - Source
     - Run
   * - Resolution
     - 10 bits
     - -
     - 10 bits
     - -
     - design
     - -
   * - Conversion rate
     - 500 kS/s
     - -
     - 500 kS/s, 24 clocks of 12 MHz
     - -
     - design
     - -
   * - Input range
     - 1.0 Vpp differential
     - -
     - 1.0 Vpp, LSB 1.016 mV
     - -
     - design
     - -
   * - INL, eight DC inputs in the first conversions after PD is released, straight-line fit, at tt
     - at most 1.5 LSB
     - -
     - 0.774 LSB
     - -
     - extracted core
     - sign-off run, adc_dc, tt
   * - INL, eight DC inputs in the first conversions after PD is released, straight-line fit, every corner
     - at most 3 LSB
     - 0.583 LSB (ss_cold)
     - 0.774 LSB
     - 1.036 LSB (ff_hot)
     - extracted core
     - sign-off run, adc_dc
   * - Gain error, raw, first conversions after PD is released
     - reported
     - -0.86 % (ss_cold)
     - -0.22 %
     - +0.06 % (ff_hot)
     - extracted core
     - sign-off run, adc_dc
   * - Offset, raw, first conversions after PD is released
     - reported
     - -1.5 LSB (tt, ff_hot)
     - -1.5 LSB
     - -1.25 LSB (ss_cold)
     - extracted core
     - sign-off run, adc_dc
   * - Whole-ADC offset in the first conversion after PD is released, comparator untrimmed, 3 sigma of 10 mismatch samples (stretch)
     - within 12 LSB
     - -6.8 LSB
     - -
     - +5.4 LSB
     - extracted core
     - sign-off run, adc_offset, tt
   * - Input-referred noise, kT/C and comparator, at 105 C, estimated from .noise
     - at most 300 uV
     - 258.4 uV (ss_cold)
     - 273.2 uV
     - 291.0 uV (ff_hot)
     - schematic
     - sign-off run, noise
   * - Comparator share of the noise at 105 C, estimated from .noise
     - at most 200 uV
     - 47.1 uV (ss_cold)
     - 54.7 uV
     - 64.5 uV (ff_hot)
     - schematic
     - sign-off run, noise
   * - Averaging fraction of the autozero (project row)
     - at most 1/16
     - 0.041 (ss_cold)
     - 0.042
     - 0.043 (ff_hot)
     - schematic
     - sign-off run, noise
   * - OTA DC gain, loaded by the integrator
     - at least 66 dB
     - 79.2 dB (ff_hot)
     - 81.2 dB
     - 81.6 dB (ss_cold)
     - extracted core
     - sign-off run, ota_loop
   * - OTA differential phase margin
     - at least 55 deg
     - 78.1 deg (tt)
     - 78.1 deg
     - 78.6 deg (ss_cold)
     - extracted core
     - sign-off run, ota_loop
   * - CMFB phase margin
     - at least 55 deg
     - 57.5 deg (ff_hot)
     - 58.8 deg
     - 62.3 deg (ss_cold)
     - extracted core
     - sign-off run, ota_loop
   * - Differential phase margin of the drawn core, bias currents 15 % below and above
     - at least 55 deg
     - 75.8 deg (tt)
     - 75.8 deg
     - 78.0 deg (ff_hot)
     - extracted core
     - sign-off run, signoff/integrator.toml, ota_loop
   * - Halving ratio error of C1 and C2 (project row, stretch)
     - 0.1 %
     - 0.077 % (tt)
     - 0.077 %
     - 0.163 % (ss_cold)
     - extracted core, bias cell as schematic
     - sign-off run, signoff/integrator.toml, halving
   * - OTA input offset after the wake-up autozero and three averaging cycles, 3 sigma of 30 mismatch samples
     - within 0.5 mV
     - -0.111 mV
     - -
     - -0.046 mV
     - extracted core
     - sign-off run, ota_offset, tt
   * - OTA input offset before autozero, 3 sigma of 30 mismatch samples
     - reported
     - -0.98 mV
     - -
     - +1.22 mV
     - extracted core
     - sign-off run, ota_offset, tt
   * - Analog power at 500 kS/s, tt
     - at most 700 uW
     - -
     - 660.7 uW
     - -
     - extracted core
     - sign-off run, adc_wake, tt
   * - AVDD current in power-down, ff_hot
     - at most 5 uA
     - -
     - -
     - 1.82 uA
     - extracted core
     - sign-off run, adc_pd, ff_hot
   * - Wake-up, PD release to the first valid code
     - at most 5 us
     - -
     - -
     - 4.26 us (every corner)
     - extracted core
     - sign-off run, adc_wake
   * - First code after wake-up against the settled code, 3 mV OTA offset
     - at most 2 LSB
     - 3 LSB (ff_hot)
     - 5 LSB
     - 7 LSB (ss_cold), **not met**
     - extracted core
     - sign-off run, adc_wake
   * - Bias start-up to 1 %
     - at most 1.5 us
     - 0.44 us (ff_hot)
     - 0.50 us
     - 0.63 us (ss_cold)
     - schematic
     - sign-off run, bias_start
   * - Model SNDR, full-scale input near Nyquist, ss_cold, 10 mismatch samples, residual offset of the first autozero after power-down
     - at least 56 dB (58 dB stretch)
     - 57.72 dB (sample 6; misses the 58 dB stretch target)
     - -
     - 59.26 dB
     - model
     - sign-off run, model, ss_cold
   * - Model ENOB, same input and residual
     - reported
     - 9.296
     - -
     - 9.552
     - model
     - sign-off run, model, ss_cold
   * - Model SFDR, same input and residual
     - reported
     - 73.55 dB
     - -
     - 83.70 dB
     - model
     - sign-off run, model, ss_cold
   * - Model DNL, code density of a ramp, same residual
     - reported
     - 0.453 LSB
     - -
     - 1.595 LSB (sample 6)
     - model
     - sign-off run, model, ss_cold
   * - Model INL, code density of a ramp, end-point, same residual
     - reported
     - 0.426 LSB
     - -
     - 1.594 LSB (sample 6)
     - model
     - sign-off run, model, ss_cold
   * - Model codes against the transistor codes, eight DC inputs, every corner
     - at most 1.5 LSB
     - -
     - 1 LSB
     - 2 LSB (ff_hot), **not met**; 1 LSB at ss_cold
     - model and extracted core
     - sign-off run, adc_dc
   * - Failures of the sequencer's testbench around the ADC model
     - 0
     - -
     - 0 of 109 codes and every timing check
     - -
     - RTL in Icarus
     - ``make logic``, 2026-12-25
   * - Unknown outputs in the sequencer's reset test
     - 0
     - -
     - 0 in 630 checks
     - -
     - RTL in Icarus
     - ``make logic``, 2026-12-25
   * - Routing and DRC violations of the routed sequencer
     - 0
     - -
     - 0
     - -
     - routed sequencer
     - ``make flow``, 2026-12-25
   * - Setup slack, 5 % derate, slow and fast corner
     - at least 0 ns
     - 19.820 ns (slow)
     - -
     - 20.350 ns (fast)
     - routed sequencer
     - ``make flow``, 2026-12-25
   * - Hold slack, 5 % derate, slow and fast corner
     - at least 0 ns
     - 0.097 ns (fast)
     - -
     - 0.373 ns (slow)
     - routed sequencer
     - ``make flow``, 2026-12-25
   * - Clock-to-output of the sequencer's enables
     - reported
     - 0.302 ns (fast)
     - -
     - 0.893 ns (slow)
     - routed sequencer
     - ``make flow``, 2026-12-25

The whole-ADC offset is set by the untrimmed comparator, and its ten samples ranged from -3.5 to +2.5 LSB. The model's ten mismatch samples differ in their share ratio, residual and comparator offset, which the transfer and comparator decks of each sample give. The run noted for each figure is the only source of that figure, and each CI run prints every figure again.

The INL, raw gain, raw offset and whole-ADC offset rows hold for the first conversions after PD is released. adc_dc converts its eight inputs in the first eight conversions after the release, and adc_offset converts zero in the first, so every code is converted before the averaged autozero has settled, while CS still holds mostly the correction that the first autozero wrote. In adc_wake, with the thresholds of the OTA's input pair set 3 mV apart, the code converted once CS has reached the fixed point of the averaged autozero lies 3 to 7 LSB from the first code after the release (the wake-up row, not met). The offset of a converter in continuous conversion can therefore differ from the raw offset quoted here by an amount of that order. No bench of the project measures offset, gain or INL in that settled state.

The OTA's offset row, too, is read before the averaged autozero has settled. The model takes its residual offset from the transfer deck, which converts after the first autozero after power-down, so its SNDR, ENOB, SFDR, DNL and INL hold for that residual and not for the settled residual of the averaged autozero. The residual acts at every integration and narrows code 512 by nine times its value (Behavioural model, "Conversion"), so the model's DNL near midscale holds for that state only.

What is not met
---------------

These rows are unmet and stay among the open items of the sign-off. The best figure of each is given. The crossings are the corners that the specification's ranges allow beyond tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
   * - First code after wake-up against the settled code, extracted core
     - at most 2 LSB
     - 5 LSB at tt, 7 LSB at ss_cold and 3 LSB at ff_hot (sign-off run)
   * - Voltage between two terminals of a bootstrapped switch
     - at most 1.32 V at ff_hot
     - 1.364 V at ff_hot
   * - Model codes against the transistor codes, eight DC inputs
     - at most 1.5 LSB
     - 2 LSB at ff_hot (1 LSB at tt and ss_cold), sign-off run, adc_dc
   * - Boosted gate against the body of the bootstrapped switch devices
     - the PDK's oxide rating of 1.65 V
     - 2.05 V at ff_hot (``make sw_boot``, 2026-12-25); bodies in an isolated p-well gave 1.37 V in the switch bench, but the core is not redrawn
   * - Bootstrapped switch stress at the crossings (``make crossings``, 2026-12-25)
     - 1.32 V between terminals, 1.65 V gate to body
     - 1.474 V between two terminals at ss, -40 C with DVDD at 1.32 V, and 1.856 to 2.091 V gate to body at every crossing

The CMFB phase margin, which had missed 55 deg at two crossings, meets it at every crossing on the extracted core: 55.47 deg at ff, 1.32 V, -40 C and 55.48 deg at ss, -40 C with bcs passives with the 0.29 pF CMFB bypass (those two crossings rerun on 2026-12-25), and 57.61 deg at ff, 105 C with AVDD at 1.08 V and DVDD at 1.08 or 1.32 V, where the loop bench now solves with KLU (``signoff sim mk/crossings.toml ota_loop --corner ff_hot_low,ff_hot_dvdd_high``, 2026-12-25; gain 76.93 dB, differential margin 78.14 deg). The other crossings' figures come from the ``make crossings`` run of 2026-12-25 (design notes, "Crossings").

The wake-up error is explained in the design notes ("Wake-up error after the larger CS"). A trial that runs a closed-loop settling and a normal autozero at the end of the wake-up wait, and shields the CA and CS nodes in the core, gave 1 LSB at ff_hot and an unchanged first code at tt. It is not part of this design because the wake-up bench could not conclude its fixed point at tt and ss_cold with it.

Plots
-----

.. image:: plots/dc_transfer.png

DC transfer and its deviation from the straight-line fit, made by ``tools/datasheet_plots.py`` from the adc_dc waveforms at tt of ``signoff run signoff/adc.toml -j 6`` on 2026-12-24, on the first transistor circuit. It has not been made again for the present circuit.

.. image:: plots/residue.png

Integrator outputs through one conversion, from the same run and tool as the DC transfer.

.. image:: plots/model_linearity.png

Model DNL and INL from the code density of a ramp at ss_cold, made by ``tools/datasheet_plots.py --parts model`` on 2026-12-25 from the parameters that the block decks gave on the extracted core at ss_cold without mismatch. The model's noise is on, so the DNL includes it.

.. image:: plots/model_spectrum.png

Model spectrum of a full-scale tone near Nyquist at ss_cold, made by the same command from the same parameters.

.. image:: plots/noise_shares.png

Shares of the input-referred noise estimate at 105 C, made by ``tools/datasheet_plots.py --parts noise`` on 2026-12-25 from ``signoff sim signoff/adc.toml noise`` at each corner.

.. image:: plots/integrator_layout.png

The drawn integrator core, made by ``make layout_png`` from the GDS that ``layout/integrator.tcl`` draws, redrawn with commit 83aa851, which widened the CMFB's bypass capacitors. The core's GDS has not changed since, and the picture made again from this commit's GDS is the same.
