* Whole-ADC test harness

* supplies and board references
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 0.5
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 0.5
vref_p vrefp_s 0 {vcm + 0.26}
rref_p vrefp_s vrefp 20
cref_p vrefp 0 100n
vref_m vrefm_s 0 {vcm - 0.26}
rref_m vrefm_s vrefm 20
cref_m vrefm 0 100n
vcm_s vcm_s 0 {vcm}
rcm vcm_s vcm 20
ccm vcm 0 100n

* input drivers, 50 ohm with 10 pF at each pin
rin_p vinp_s vinp 50
cin_p vinp 0 10p
rin_m vinm_s vinm 50
cin_m vinm 0 10p

* 12 MHz clock with 0.5 ns edges
vclk clk_s 0 pulse(0 {dvdd} 41.667n 0.5n 0.5n 41.167n 83.333n)
rclk clk_s clk 50

* power-down pin
rpd pd_s pd 50

* sequencer through d_cosim, outputs delayed by the logic's clock-to-output time
.model to_bit adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p
.model to_level dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
.model clock_to_out d_buffer rise_delay={tcq} fall_delay={tcq}
* ngspice lowercases the string of sim_args, so the logic is named relative to the run folder,
* which holds a copy of build/rtl/sar_logic.vvp
.model sequencer d_cosim simulation="ivlng" sim_args=["sar_logic.vvp"]
ain [clk pd dec] [d_clk d_pd d_dec] to_bit
alogic [d_clk d_pd d_dec] [q_rst_h q_shr_l q_smp q_az q_az_h q_az4 q_int q_fix q_cmp_l q_wake q_park
+ q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_valid q_ready] sequencer
ad_rst_h q_rst_h r_rst_h clock_to_out
ad_shr_l q_shr_l r_shr_l clock_to_out
ad_smp q_smp r_smp clock_to_out
ad_az q_az r_az clock_to_out
ad_az_h q_az_h r_az_h clock_to_out
ad_az4 q_az4 r_az4 clock_to_out
ad_int q_int r_int clock_to_out
ad_fix q_fix r_fix clock_to_out
ad_cmp_l q_cmp_l r_cmp_l clock_to_out
ad_wake q_wake r_wake clock_to_out
ad_park q_park r_park clock_to_out
aout [r_rst_h r_shr_l r_smp r_az r_az_h r_az4 r_int r_fix r_cmp_l r_wake r_park]
+ [en_rst_h en_shr_l en_smp en_az en_az_h en_az4 en_int en_fix en_cmp_l en_wake en_park] to_level
acode [q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_valid q_ready]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready] to_level

* the ADC
xadc avdd 0 dvdd 0 vinp vinm vrefp vrefm vcm clk pd
+ en_rst_h en_shr_l en_smp en_az en_az_h en_az4 en_int en_fix en_cmp_l en_wake en_park dec adc_analog
