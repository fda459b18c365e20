* written here: a top level that joins a small integrator to the harness's pins
.subckt adc_analog AVDD AVSS DVDD DVSS VINP VINM VREFP VREFM VCM CLK PD
xint VINP VREFP S_SMP N9 AVDD AVSS integrator
.ends
