* Bias currents and VCMI of the drawn core from ideal sources
* The levels are the bias cell's at the corner of each supply (bias_start at tt, ss_cold
* and ff_hot: 10.2, 6.7 and 16.7 uA, VCMI 197, 192 and 211 mV). A deck may scale the
* currents by alterparam scale.
.param ibias_cell = {vdd < 1.14 ? 6.73u : (vdd > 1.26 ? 16.7u : 10.2u)}
.param vcmi_cell = {vdd < 1.14 ? 0.192 : (vdd > 1.26 ? 0.211 : 0.197)}
.param scale=1
iibp_ota ibp_ota 0 {ibias_cell*scale}
iibn_ota avddbias ibn_ota {ibias_cell*scale}
iibp_cmfb ibp_cmfb 0 {ibias_cell*scale}
vvcmi vcmi 0 {vcmi_cell}
