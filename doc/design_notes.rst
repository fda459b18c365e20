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
