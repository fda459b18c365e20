comparator decisions, delay, offset and current

* power the two domains from separate sources
VDD avdd 0 {vdd}
VDDD dvdd 0 {dvdd}

* strobe at 12 MHz from 50 ns
VCK clk_src 0 pulse(0 {dvdd} 50n 50p 50p 41.617n 83.333n)
RCK clk_src clk 50

* Change the inputs 5 ns after each falling edge. Strobes 0 to 6 are fixed cases, then
* the difference ramps from -8 mV to +8 mV over 80 strobes and back to find the offset.
* The mean of the two flips is the offset, and half their difference the hysteresis that
* the last decisions leave on the inputs.
VCM cm 0 pwl(0 0.6 430n 0.6 431n 0.45 513.3n 0.45 514.3n 0.75 596.7n 0.75 597.7n 0.6)
VDIF dif 0 pwl(0 -0.25m 96.7n -0.25m 97.7n 0.25m 180n 0.25m 181n -0.25m
+ 263.3n -0.25m 264.3n 0.6 346.7n 0.6 347.7n -0.6 430n -0.6 431n 1m 513.3n 1m 514.3n -1m
+ 596.7n -1m 597.7n -8.1m 7263.3n 7.9m 13928.9n -8.1m)
BINP inp_src 0 v=v(cm)+v(dif)/2
BINM inm_src 0 v=v(cm)-v(dif)/2
RINP inp_src inp 1k
RINM inm_src inm 1k

XDUT inp inm clk outp outm avdd 0 dvdd 0 comparator

* load the outputs like gate inputs
CLP outp 0 5f
CLM outm 0 5f

.control
save v(avdd) v(dvdd) v(clk) v(outp) v(outm) v(dif) i(vdd) i(vddd) v(xdut.y1) v(xdut.y2)
* print every 0.1 ns, with steps of up to 0.5 ns between the decisions
* With the default cap of 0.1 ns most steps were set by the cap. In ss_cold
* mismatch sample 3 a 0.5 ns cap moved the delay by 0.001 ns and one flip of
* the ramp by one strobe (0.09 mV of offset, under the ramp's 0.2 mV step),
* and took 34 CPU seconds against 85 (2026-12-27).
tran 0.1n 13.95u 0 0.5n

* measure the levels
meas tran vdd_now find v(avdd) at=10n
meas tran dvdd_now find v(dvdd) at=10n
let half = dvdd_now/2

* check the fixed decisions at the end of each evaluation
meas tran d0 find v(outp) at=90n
meas tran d1 find v(outp) at=173.3n
meas tran d2 find v(outp) at=256.7n
meas tran d3 find v(outp) at=340n
meas tran d4 find v(outp) at=423.3n
meas tran d5 find v(outp) at=506.7n
meas tran d6 find v(outp) at=590n
let wrong = (d0 gt half) + (d1 lt half) + (d2 gt half) + (d3 lt half) + (d4 gt half) + (d5 lt half) + (d6 gt half)
echo "wrong_decisions = $&wrong"

* delay for 0.25 mV, both directions
let clk_offset = v(clk) - half
let outp_offset = v(outp) - half
let outm_offset = v(outm) - half
meas tran edge1 when clk_offset=0 rise=2
meas tran flip1 when outp_offset=0 rise=1 from=133n
meas tran edge2 when clk_offset=0 rise=3
meas tran flip2 when outm_offset=0 rise=1 from=216n
let delay_p = (flip1 - edge1)*1e9
let delay_m = (flip2 - edge2)*1e9
let delay = (delay_p + delay_m + abs(delay_p - delay_m))/2
echo "delay_ns = $&delay"
echo "delay_outp_ns = $&delay_p"
echo "delay_outm_ns = $&delay_m"

* the SR latch must never see both sides set
let both = (v(xdut.y1) + v(xdut.y2) - abs(v(xdut.y1) - v(xdut.y2)))/2
meas tran both_max max both from=50n to=600n
let both_mv = both_max*1e3
echo "both_set_mv = $&both_mv"

* offset from the ramp
meas tran flip when outp_offset=0 rise=1 from=600n
meas tran flop when outp_offset=0 fall=1 from=7300n
let offset_up_mv = (-8.1e-3 + (flip - 5n - 597.7n)*16e-3/6665.6n)*1e3
let offset_down_mv = (7.9e-3 - (flop - 5n - 7263.3n)*16e-3/6665.6n)*1e3
let offset_mv = (offset_up_mv + offset_down_mv)/2
let hysteresis_mv = (offset_up_mv - offset_down_mv)/2
echo "offset_up_mv = $&offset_up_mv"
echo "offset_down_mv = $&offset_down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* measure the supply current, on average and once the decision has settled
meas tran qa integ i(vdd) from=50n to=633.3n
meas tran qd integ i(vddd) from=50n to=633.3n
let iavdd = abs(qa)/583.3n*1e6
let idvdd = abs(qd)/583.3n*1e6
echo "iavdd_ua = $&iavdd"
echo "idvdd_ua = $&idvdd"
meas tran ia_eval avg i(vdd) from=320n to=340n
meas tran ia_reset avg i(vdd) from=360n to=380n
meas tran id_eval avg i(vddd) from=320n to=340n
meas tran id_reset avg i(vddd) from=360n to=380n
let istatic = (abs(ia_eval) + abs(ia_reset) + abs(id_eval) + abs(id_reset))/2*1e6
echo "istatic_ua = $&istatic"
.endc

.end
