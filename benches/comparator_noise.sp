comparator input-referred noise

* The input-referred density from .noise, with CLK high and both X nodes held just
* below AVDD by sources that sense their current, is weighted by sinc^2(pi f T) and
* summed from 500 kHz up. This is the variance of the noise integrated over the
* integration time T, taken from the CLK edge until the X common mode of a free
* copy has fallen by one latch PMOS threshold and regeneration takes over.

* power both copies
VDD avdd 0 {vdd}
VDDD dvdd 0 {dvdd}

* run a free copy to time the integration
VCMT cmt 0 0.6
RPT cmt inpt 1k
RMT cmt inmt 1k
VCK clk_src 0 pulse(0 {dvdd} 2n 50p 50p 41.6n 83.3n)
RCK clk_src clk 50
XT inpt inmt clk outpt outmt avdd 0 dvdd 0 comparator

* hold a second copy in the integration phase
* The input source drives the gate directly. A series resistor would put a pole in
* the gain, and the input-referred density would then climb above a few GHz.
VIN inp 0 dc 0.6 ac 1
VREFM inm 0 0.6
XN inp inm dvdd outpn outmn avdd 0 dvdd 0 comparator
VX1 xhold1 xn.x1 0
VX2 xhold2 xn.x2 0
VH1 xhold1 0 {vdd-0.2}
VH2 xhold2 0 {vdd-0.2}
HD1 diff1 0 VX1 1k
HD2 diff2 0 VX2 1k

* bias a copy of M5 at 100 nA per square for the PMOS threshold
IVT vtp 0 3.2u
XVT vtp vtp avdd avdd sg13_lv_pmos w=24u l=0.75u ng=1 m=1

.control
save v(clk) v(xt.x1) v(xt.x2) v(vtp) v(avdd) v(dvdd)

* find the PMOS threshold and the integration time
tran 5p 20n
meas tran vdd_now find v(avdd) at=1n
meas tran dvdd_now find v(dvdd) at=1n
meas tran vtp_node find v(vtp) at=1n
let vtp = vdd_now - vtp_node
let xlevel = vdd_now - vtp
let clk_offset = v(clk) - dvdd_now/2
meas tran clk_edge when clk_offset=0 rise=1
let x_offset = (v(xt.x1) + v(xt.x2))/2 - xlevel
meas tran x_edge when x_offset=0 fall=1
let tint = x_edge - clk_edge
let tint_ns = tint*1e9
let vtp_mv = vtp*1e3
echo "tint_ns = $&tint_ns"
echo "vtp_mv = $&vtp_mv"

* measure the input capacitance in the integration phase
delete all
save vin#branch
ac lin 1 100meg 100meg
let cin = abs(imag(vin#branch))/(2*pi*100e6)*1e15
echo "cin_ff = $&cin"

* weight the input-referred noise and sum it
delete all
noise v(diff1,diff2) vin dec 20 1e5 1e11
setplot noise1
let f = frequency
let density = inoise_spectrum*inoise_spectrum
let arg = pi*f*tran1.tint
let weight = (sin(arg)/arg)*(sin(arg)/arg)
let weighted = density*weight
let n = length(f)
let total = 0
let i = 0
while i < n-1
  if f[i] >= 5e5
    let total = total + 0.5*(weighted[i] + weighted[i+1])*(f[i+1] - f[i])
  end
  let i = i + 1
end
let comparator = sqrt(total)*1e6
let white = inoise_spectrum[40]*1e9
echo "comparator_uv = $&comparator"
echo "density_10meg_nv = $&white"
.endc

.end
