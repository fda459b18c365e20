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

CHARACTERISTICS_TABLE

Curves
------

.. image:: plots/dc_transfer.png

.. image:: plots/residue.png

The plots are made by ``tools/datasheet_plots.py`` from the waveforms of the ``adc_dc`` run named under each plot.
