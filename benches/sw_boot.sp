bootstrapped switch testbench

* set the supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* load B with a 5 pF plate
xdut a b en avdd 0 a sw_boot
vload b bload 0
xcload bload 0 cap_cmim w=57.7u l=57.7u m=1

* drive A through 50 ohm
* Each 40 ns slot moves A to the next level while the switch is off, turns it on
* and steps A down 20 mV at 25 ns. The drop across the switch over the current
* into the load 0.5 ns later is the on-resistance. A stays within 0.3 to 0.9 V
* for the whole run, so the stress figures cover every point.
ra asrc a 50
va asrc 0 pwl(
+ 0n 0.3  25n 0.3  25.1n 0.28  40.5n 0.28
+ 41.5n 0.4  65n 0.4  65.1n 0.38  80.5n 0.38
+ 81.5n 0.5  105n 0.5  105.1n 0.48  120.5n 0.48
+ 121.5n 0.6  145n 0.6  145.1n 0.58  160.5n 0.58
+ 161.5n 0.7  185n 0.7  185.1n 0.68  200.5n 0.68
+ 201.5n 0.8  225n 0.8  225.1n 0.78  240.5n 0.78
+ 241.5n 0.9  265n 0.9  265.1n 0.88  280.5n 0.88
* move A between 0.3 and 0.9 V while on and while off
+ 281.5n 0.3  320.5n 0.3  321.5n 0.9  340n 0.9
+ 360n 0.3  365n 0.3  367n 0.9  400.5n 0.9
+ 401.5n 0.3  440.5n 0.3  441.5n 0.9  480.5n 0.9
* hold A at 0.6 V for the static currents
+ 481.5n 0.6  680n 0.6)

* drive EN from a kit buffer on DVDD
* The buffer carries a 40 fF route and the EN input of a second switch. That is
* the lightest EN load in the ADC, so it gives the fastest edges.
ren enin enbuf 1k
xdrive en enbuf dvdd 0 sg13g2_buf_2
xroute en 0 cparasitic C=40f
xneighbour aside bside en avdd 0 aside sw_boot
raside aside vcm 50
vaside vcm 0 0.6
xcside bside 0 cap_cmim w=25u l=25u m=1
ven enin 0 pwl(
+ 0n 0  3n 0  3.1n {dvdd}  35n {dvdd}
+ 35.1n 0  43n 0  43.1n {dvdd}  75n {dvdd}
+ 75.1n 0  83n 0  83.1n {dvdd}  115n {dvdd}
+ 115.1n 0  123n 0  123.1n {dvdd}  155n {dvdd}
+ 155.1n 0  163n 0  163.1n {dvdd}  195n {dvdd}
+ 195.1n 0  203n 0  203.1n {dvdd}  235n {dvdd}
+ 235.1n 0  243n 0  243.1n {dvdd}  275n {dvdd}
+ 275.1n 0  283n 0  283.1n {dvdd}  310n {dvdd}
+ 310.1n 0  323n 0  323.1n {dvdd}  390n {dvdd}
+ 390.1n 0  403n 0  403.1n {dvdd}  430n {dvdd}
+ 430.1n 0  443n 0  443.1n {dvdd}  470n {dvdd}
+ 470.1n 0  583n 0  583.1n {dvdd}  680n {dvdd})

.save v(a) v(b) v(en) v(avdd) v(dvdd) i(vload) i(vavdd)
.save v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.pgate) v(xdut.on) v(xdut.off)

.tran 20p 680n

.control
run

* read the supplies back, since params are not visible here
let vdd = v(avdd)[0]
let dvdd = v(dvdd)[0]
let points = length(time)
define maxof(p, q) (p gt q) * p + (p le q) * q
define at(t) floor(points - mean(time ge t) * points + 0.5)

* sample each level at the first point after its step
let k = 0
let ronmax = 0
foreach name ron_0p3_ohm ron_0p4_ohm ron_0p5_ohm ron_0p6_ohm ron_0p7_ohm ron_0p8_ohm ron_0p9_ohm
  let index = at(k * 40e-9 + 25.6e-9)
  let ron = (v(a)[index] - v(b)[index]) / i(vload)[index]
  echo $name = $&ron
  let ronmax = maxof(ronmax, ron)
  let k = k + 1
end
echo ron_max_ohm = $&ronmax

* time the edges at A = 0.9 V
* Turn-on ends when the gate-source voltage reaches 90 % of its settled value,
* turn-off when the gate falls below A.
let vgs = v(xdut.gate) - v(a)
let vgson = vgs[at(264e-9)]
let slot = (time ge 243e-9) * (time lt 275e-9)
let start = at(243e-9)
let ten = time[start + floor(mean(slot * (v(en) lt dvdd / 2)) * points + 0.5)]
let tgate = time[start + floor(mean(slot * (vgs lt 0.9 * vgson)) * points + 0.5)]
let ton = (tgate - ten) * 1e9
echo ton_ns = $&ton
let slot = (time ge 275e-9) * (time lt 283e-9)
let start = at(275e-9)
let ten = time[start + floor(mean(slot * (v(en) gt dvdd / 2)) * points + 0.5)]
let tgate = time[start + floor(mean(slot * (vgs gt 0)) * points + 0.5)]
let toff = (tgate - ten) * 1e9
echo toff_ns = $&toff
echo vgs_on_0p9_v = $&vgson

* write every net of the switch for the stress figures
* tools/device_stress.py reads this file with the cell's netlist and prints
* the largest voltage between each pair of terminals of every device, body
* included. mk/sw_boot.mk runs it after the deck.
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(a) v(b) v(en) v(avdd) v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.pgate) v(xdut.on) v(xdut.off)

* average the AVDD current with EN low, then high
let charge = integ(-i(vavdd))
let first = at(520e-9)
let last = at(580e-9)
let idle = abs((charge[last] - charge[first]) / (time[last] - time[first])) * 1e6
echo iidle_ua = $&idle
let first = at(620e-9)
let last = points - 1
let hold = abs((charge[last] - charge[first]) / (time[last] - time[first])) * 1e6
echo ion_ua = $&hold
.endc

.end
