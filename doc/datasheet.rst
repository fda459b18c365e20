boxwood-sar datasheet
=====================

boxwood-sar is a 10-bit, 500 kS/s successive-approximation ADC on IHP SG13G2, built from sg13_lv devices for AVDD and DVDD of 1.08 to 1.32 V and -40 to 105 C. Its DAC is a fully differential switched-capacitor integrator with four equal 5 pF units, so the input capacitance is one 5 pF unit on each input pin during sampling. The reference (VREFP, VREFM, VCM) and the 12 MHz clock come from the board.

Operation
---------

A conversion takes 24 clocks. C2 and C4 sample the input while C1 and C3 sample the references, and the OTA autozeroes onto CA. The input is integrated over two clocks for the first decision. Each of the nine following bit cycles resets C2 and C4, shares the charge of C1 and C3 with them, and integrates the result with the sign of the previous decision, so the steps are 0.26 V, 0.13 V and so on down to one LSB of 1.016 mV. The comparator decides half a clock after each integration. The code of a conversion is loaded onto DOUT at clock 2 of the next one, with a one-clock VALID pulse at every load.

.. list-table:: Timing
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

Power-down
----------

PD high stops the bias, the OTA and the comparator, holds the sequencer in reset and parks every capacitor plate on AVSS or VCMI. After PD falls, the sequencer synchronises the release, waits 24 clocks while the first autozero writes CS directly, and then converts continuously. Hold PD high while the supplies rise, because PD is the only reset.

Characteristics
---------------

Each figure names whether it comes from the schematic or the extracted integrator core and which bench made it. The integrator core is drawn (``layout/integrator.tcl``) and its schematic carries no wire-load estimates. A range spans the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C); a single figure is the worst corner unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - Result
     - Bench
   * - Resolution
     - -
     - 10 bits
     - by design
   * - Conversion rate
     - -
     - 500 kS/s, 24 clocks of 12 MHz
     - by design
   * - Input range
     - -
     - 1.0 Vpp differential, LSB 1.016 mV
     - by design
   * - INL, eight DC inputs, straight-line fit
     - at most 1.5 LSB at tt, 3 LSB at every corner
     - 0.464 to 0.929 LSB, worst at ff_hot
     - extracted core, adc_dc, every corner
   * - Gain error, raw
     - reported
     - -0.86 to +0.03 %
     - extracted core, adc_dc, every corner
   * - Offset, raw
     - reported
     - -1.6 to -1.3 LSB
     - extracted core, adc_dc, every corner
   * - Offset after autozero, 3 sigma of 10 mismatch samples
     - within 12 LSB (stretch)
     - -0.5 to +0.5 LSB
     - extracted core, adc_offset, tt
   * - Input-referred noise at 105 C, estimate from .noise
     - at most 300 uV
     - 258.6 uV at ss_cold, 291.3 uV at ff_hot
     - schematic, noise, worst at ff_hot
   * - Comparator noise at 105 C, estimate from .noise
     - at most 200 uV
     - 47 to 65 uV
     - schematic, noise, worst at ff_hot
   * - Wake-up from PD release to the first valid code
     - at most 5 us
     - 4.26 us
     - extracted core, adc_wake, every corner
   * - First code after wake-up against the settled code, 3 mV OTA offset
     - at most 2 LSB
     - 3 to 7 LSB, not met (2 LSB at tt on the schematic)
     - extracted core, adc_wake, worst at ss_cold
   * - AVDD power at 500 kS/s
     - at most 700 uW at tt
     - 660.6 uW
     - extracted core, adc_wake, tt
   * - AVDD current in power-down
     - at most 5 uA at ff_hot
     - 1.82 uA
     - extracted core, adc_pd, ff_hot
   * - OTA DC gain, loaded
     - at least 66 dB
     - 79.2 to 81.6 dB, worst at ff_hot
     - extracted core, ota_loop
   * - OTA phase margin, differential / CMFB
     - at least 55 deg
     - 78.1 / 56.3 deg, worst at tt and ff_hot
     - extracted core, ota_loop
   * - OTA offset after autozero, 3 sigma of 30
     - within 0.5 mV
     - -0.037 to +0.036 mV
     - schematic, single ota_offset run, tt
   * - Bias start-up to 1 %
     - at most 1.5 us
     - 0.36 to 0.57 us at the crossings
     - schematic, make crossings

Figures without a named single run come from a local run of ``signoff run signoff/adc.toml`` on 2026-12-25 on the design of commit 34fd839, whose whole-ADC benches simulate the extracted integrator core. The single runs are ``signoff sim signoff/adc.toml BENCH --corner CORNER`` runs named in the design notes. The noise at ff_hot comes from ``signoff sim signoff/adc.toml noise --corner ff_hot`` and the OTA offset from ``signoff sim signoff/adc.toml ota_offset --corner tt --samples 30``, both of 2026-12-25 on the same OTA, CMFB and comparator.

Curves
------

.. image:: plots/dc_transfer.png

.. image:: plots/residue.png

The plots are made by ``tools/datasheet_plots.py`` from the waveforms of the ``adc_dc`` run at tt in an earlier whole run of ``signoff run signoff/adc.toml -j 6`` on 2026-12-24, on the first transistor circuit; each plot's title names it. They have not been made again for the present circuit.
