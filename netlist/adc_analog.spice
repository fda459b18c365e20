* ADC analog top level

.subckt adc_analog AVDD AVSS DVDD DVSS VINP VINM VREFP VREFM VCM CLK PD
+ EN_RST_H EN_SHR_L EN_SMP EN_AZ EN_AZ_H EN_AZ4 EN_INT EN_FIX EN_CMP_L EN_WAKE EN_PARK DEC

* bias currents and VCMI
xbias PD VCMI IBP_OTA IBN_OTA IBP_CMFB AVDD AVSS bias

* switch phases from the sequencer's enables
xphase CLK EN_RST_H EN_SHR_L EN_SMP EN_AZ EN_AZ_H EN_AZ4 EN_INT EN_FIX EN_CMP_L EN_WAKE EN_PARK DEC DECB
+ S_SMP S_RV S_CM S_SH S_IS S_IX S_SZ S_OV S_OO S_AZ S_AS S_AC PARK CMP DVDD DVSS phasegen

* integrator core
xint VINP VINM VREFP VREFM VCM VCMI S_SMP S_RV S_CM S_SH S_IS S_IX S_SZ S_OV S_OO S_AZ S_AS S_AC PARK
+ IBP_OTA IBN_OTA IBP_CMFB OUTP OUTM OUTP OUTM AVDD AVSS integrator

* comparator input filter, which takes the OTA's wideband output noise off the strobe
xfilt OUTP OUTM FILTP FILTM AVSS cmpfilter

* comparator, inputs crossed because the integrator inverts
xcmp FILTM FILTP CMP DEC DECB AVDD AVSS DVDD DVSS comparator

* estimated wiring between the blocks
xw_smp S_SMP DVSS cparasitic c=60f
xw_rv S_RV DVSS cparasitic c=40f
xw_cm S_CM DVSS cparasitic c=40f
xw_sh S_SH DVSS cparasitic c=40f
xw_is S_IS DVSS cparasitic c=40f
xw_ix S_IX DVSS cparasitic c=40f
xw_sz S_SZ DVSS cparasitic c=40f
xw_ov S_OV DVSS cparasitic c=40f
xw_oo S_OO DVSS cparasitic c=40f
xw_az S_AZ DVSS cparasitic c=40f
xw_as S_AS DVSS cparasitic c=40f
xw_ac S_AC DVSS cparasitic c=40f
xw_park PARK DVSS cparasitic c=60f
xw_cmp CMP DVSS cparasitic c=30f
xw_dec DEC DVSS cparasitic c=30f
xw_decb DECB DVSS cparasitic c=30f
xw_vcmi VCMI AVSS cparasitic c=80f

.ends adc_analog
