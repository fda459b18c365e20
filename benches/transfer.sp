transfer input gain and first DAC step of the integrator core

* Newton's method keeps ngspice's default of 100 iterations for the power-down
* operating point. With 1000 it failed all of them before gmin stepping found
* the point, in about half of the deck's time. In ss_cold mismatch sample 3 the
* default gave the same figures, and copies at tt and ff_hot gave the figures of
* the CI run of commit 9c72c0f to four digits (2026-12-27, steps capped at 2 ns
* in all three).

* solve with KLU
* This deck runs in the model bench for every mismatch sample and in adc_dc for
* every corner. On the extracted core, copies at tt, ss_cold, ff_hot and in one
* ss_cold mismatch sample gave the same gain, step and share ratios as Sparse 1.3
* to five digits, and the tt copy took 194 CPU seconds against 434 (2026-12-26).
.option klu

* set the clock and the phase generator's delays
* Edges come e after a clock edge, as from the sequencer and the gates, and a
* switch that closes late closes d after that, as the phase generator's delay
* pairs do at ss_cold. Later release steps follow at multiples of d.
.param per=83.333n half={per/2} e=0.4n d=5.2n tr=0.1n

* set the conversion's clock edges
* PARK drops at the first clock of the wait, the first autozero runs for the
* wait's remaining clocks as the sequencer does after power-down, and clock 1
* of the conversion starts 24 clocks later.
.param tw=200n tp=250n
.param ta0={tp+per} t1={tp+24*per} te0={t1-half}
.param t2={t1+per} t3={t1+2*per} t4={t1+3*per} t5={t1+4*per}
.param t7={t1+6*per} t8={t1+7*per} t9={t1+8*per} te={t4+half}

* set the input and the sign of the first DAC step
* ix8=0 integrates C2 into its own half at clock 8 (S_IS), ix8=1 crosses (S_IX).
.param vin=0.25 ix8=0

* pass the strobe times to the control section
.csparam tbit={t7+40n}
.csparam tstep={t9+40n}
.csparam tsampled={t5}
.csparam tshared={t8-1n}
.csparam tstop={t9+45n}

* supply the rails
vavdd avddsrc 0 {vdd}
ravdd avddsrc avdd 0.5
vdvdd dvddsrc 0 {dvdd}
rdvdd dvddsrc dvdd 0.5

* drive the references and VCM as the board does
vvrefp vrefpsrc 0 0.86
rvrefp vrefpsrc vrefp 20
cvrefp vrefp 0 100n
vvrefm vrefmsrc 0 0.34
rvrefm vrefmsrc vrefm 20
cvrefm vrefm 0 100n
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 20
cvcm vcm 0 100n

* drive the inputs through 50 ohm with 10 pF a pin
vvinp vinpsrc 0 {0.6+vin/2}
rvinp vinpsrc vinp 50
cvinp vinp 0 10p
vvinm vinmsrc 0 {0.6-vin/2}
rvinm vinmsrc vinm 50
cvinm vinm 0 10p

* bias cell and integrator core, outputs joined to the feedback side
xbias pd vcmi ibp_ota ibn_ota ibp_cmfb avdd 0 bias
xint vinp vinm vrefp vrefm vcm vcmi s_smp s_rv s_cm s_sh s_is s_ix s_sz s_ov s_oo s_az s_as s_ac park
+ ibp_ota ibn_ota ibp_cmfb outp outm outp outm avdd 0 integrator
xw_vcmi vcmi 0 cparasitic C=80f

* load the outputs with the comparator filter and the comparator
xfilt outp outm filtp filtm 0 cmpfilter
xcmp filtm filtp cmp dec decb avdd 0 dvdd 0 comparator
xw_dec dec 0 cparasitic C=30f
xw_decb decb 0 cparasitic C=30f

* strobe the comparator in the second halves of clocks 1 and 7
vcmp cmpsrc 0 pwl(0 0
+ {t1+half+e} 0 {t1+half+e+tr} {dvdd} {t2+e} {dvdd} {t2+e+tr} 0
+ {t7+half+e} 0 {t7+half+e+tr} {dvdd} {t8+e} {dvdd} {t8+e+tr} 0)
rcmp cmpsrc cmp 100
xw_cmp cmp 0 cparasitic C=30f

* release PD, then PARK at the start of the wait
vpd pdsrc 0 pwl(0 {dvdd} {tw} {dvdd} {tw+tr} 0)
rpd pdsrc pd 100
vpark parksrc 0 pwl(0 {dvdd} {tp+e} {dvdd} {tp+e+tr} 0)
rpark parksrc park 100
xw_park park 0 cparasitic C=60f

* sample through the wait and in clock 2, the left plates one delay after the right
vsmp smpsrc 0 pwl(0 0
+ {ta0+e+d} 0 {ta0+e+d+tr} {dvdd} {t1-per+e+d} {dvdd} {t1-per+e+d+tr} 0
+ {t2+e+d} 0 {t2+e+d+tr} {dvdd} {t3+e+d} {dvdd} {t3+e+d+tr} 0)
rsmp smpsrc s_smp 100
xw_smp s_smp 0 cparasitic C=60f

* tie C2's right plate to VCMI in park, resets, samples and the share
vrv rvsrc 0 pwl(0 {dvdd} {tp+half+e} {dvdd} {tp+half+e+tr} 0
+ {ta0+e+d} 0 {ta0+e+d+tr} {dvdd} {t1-per+e} {dvdd} {t1-per+e+tr} 0
+ {t1+e+d} 0 {t1+e+d+tr} {dvdd} {t1+half+e} {dvdd} {t1+half+e+tr} 0
+ {t2+e+d} 0 {t2+e+d+tr} {dvdd} {t3+e} {dvdd} {t3+e+tr} 0
+ {t7+e+d} 0 {t7+e+d+tr} {dvdd} {t8+e} {dvdd} {t8+e+tr} 0
+ {t9+e+d} 0 {t9+e+d+tr} {dvdd})
rrv rvsrc s_rv 100
xw_rv s_rv 0 cparasitic C=40f

* put C2's left plate on VCM at resets and integrations
* Reset follows integration without a gap, so S_CM stays on from clock 5 into
* clock 7 and from clock 8 into clock 9.
vcm_en cmsrc 0 pwl(0 0
+ {tp+e+d} 0 {tp+e+d+tr} {dvdd} {tp+half+e} {dvdd} {tp+half+e+tr} 0
+ {t1+e+d} 0 {t1+e+d+tr} {dvdd} {t1+half+e} {dvdd} {t1+half+e+tr} 0
+ {t5+e+d} 0 {t5+e+d+tr} {dvdd} {t7+half+e} {dvdd} {t7+half+e+tr} 0
+ {t8+e+d} 0 {t8+e+d+tr} {dvdd})
rcm_en cmsrc s_cm 100
xw_cm s_cm 0 cparasitic C=40f

* share C1 with C2 in the second half of clock 7
vsh shsrc 0 pwl(0 0 {t7+half+e+d} 0 {t7+half+e+d+tr} {dvdd} {t8+e} {dvdd} {t8+e+tr} 0)
rsh shsrc s_sh 100
xw_sh s_sh 0 cparasitic C=40f

* integrate the input in clocks 5 and 6, and the first step in clock 8
vis issrc 0 pwl(0 0
+ {t5+e+d} 0 {t5+e+d+tr} {dvdd} {t7+e} {dvdd} {t7+e+tr} 0
+ {t8+e+d} 0 {t8+e+d+tr} {(1-ix8)*dvdd} {t9+e} {(1-ix8)*dvdd} {t9+e+tr} 0)
ris issrc s_is 100
xw_is s_is 0 cparasitic C=40f
vix ixsrc 0 pwl(0 0
+ {t8+e+d} 0 {t8+e+d+tr} {ix8*dvdd} {t9+e} {ix8*dvdd} {t9+e+tr} 0)
rix ixsrc s_ix 100
xw_ix s_ix 0 cparasitic C=40f

* put the outputs on CA one delay into each autozero, off at each end
vsaz azsrc 0 pwl(0 0
+ {ta0+e+d} 0 {ta0+e+d+tr} {dvdd} {te0+e} {dvdd} {te0+e+tr} 0
+ {t2+e+d} 0 {t2+e+d+tr} {dvdd} {te+e} {dvdd} {te+e+tr} 0)
rsaz azsrc s_az 100
xw_az s_az 0 cparasitic C=40f

* keep the auxiliary gates on CS outside park and autozero, back one delay after each end
vsas assrc 0 pwl(0 0 {tp+e} 0 {tp+e+tr} {dvdd}
+ {ta0+e} {dvdd} {ta0+e+tr} 0 {te0+e+d} 0 {te0+e+d+tr} {dvdd}
+ {t2+e} {dvdd} {t2+e+tr} 0 {te+e+d} 0 {te+e+d+tr} {dvdd})
rsas assrc s_as 100
xw_as s_as 0 cparasitic C=40f

* join CA and CS through the first autozero, share them after the second
vsac acsrc 0 pwl(0 0
+ {ta0+e+d} 0 {ta0+e+d+tr} {dvdd} {t1+e} {dvdd} {t1+e+tr} 0
+ {te+e+d} 0 {te+e+d+tr} {dvdd} {t5+e} {dvdd} {t5+e+tr} 0)
rsac acsrc s_ac 100
xw_ac s_ac 0 cparasitic C=40f

* tie the summing nodes to VCMI in park and autozero, released two delays after each end
vssz szsrc 0 pwl(0 {dvdd} {tp+e} {dvdd} {tp+e+tr} 0
+ {ta0+e+d} 0 {ta0+e+d+tr} {dvdd} {te0+e+2*d} {dvdd} {te0+e+2*d+tr} 0
+ {t2+e+d} 0 {t2+e+d+tr} {dvdd} {te+e+2*d} {dvdd} {te+e+2*d+tr} 0)
rssz szsrc s_sz 100
xw_sz s_sz 0 cparasitic C=40f

* hold CINT's plate on VCM from two delays into each autozero to three after each end
vsov ovsrc 0 pwl(0 0
+ {ta0+e+2*d} 0 {ta0+e+2*d+tr} {dvdd} {te0+e+3*d} {dvdd} {te0+e+3*d+tr} 0
+ {t2+e+2*d} 0 {t2+e+2*d+tr} {dvdd} {te+e+3*d} {dvdd} {te+e+3*d+tr} 0)
rsov ovsrc s_ov 100
xw_ov s_ov 0 cparasitic C=40f

* join CINT's plate to the output outside park and autozero, four delays after each end
vsoo oosrc 0 pwl(0 0 {tp+e} 0 {tp+e+tr} {dvdd}
+ {ta0+e} {dvdd} {ta0+e+tr} 0 {te0+e+4*d} 0 {te0+e+4*d+tr} {dvdd}
+ {t2+e} {dvdd} {t2+e+tr} 0 {te+e+4*d} 0 {te+e+4*d+tr} {dvdd})
rsoo oosrc s_oo 100
xw_oo s_oo 0 cparasitic C=40f

.control
save v(outp) v(outm) v(xint.sp) v(xint.sm) v(xint.n1) v(xint.n2) v(xint.n3) v(xint.n4) v(vcm)

* hold each run's levels in the constant plot
* The two runs take the inputs +0.25 V and -0.25 V with the step through S_IS.
* A step through S_IX differed by 0.03 % at ss_cold, so one sign serves.
let run = 0
let out_bit = vector(2)
let out_step = vector(2)
let sum_bit = vector(2)
let sum_step = vector(2)
let sampled = vector(2)
let shared = vector(2)
let shared_cm = vector(2)
let lost = 0

* run both inputs
foreach level 0.25 -0.25
    echo "running vin = $level V"
    alterparam vin = $level
    reset
    * steps stay capped at 1 ns
    * A 2 ns cap moved the share ratio of ss_cold mismatch samples 1 to 4 by up to
    * 1.6e-5, and a 5 ns cap that of sample 3 by 9e-5, against ratios 5e-5 to
    * 2.3e-4 above one half (2026-12-27).
    tran 1n $&tstop

    * form the differentials
    let vout = v(outp) - v(outm)
    let vsum = v(xint.sp) - v(xint.sm)
    let vc1 = v(xint.n1) - v(xint.n3)
    let vc2 = v(xint.n2) - v(xint.n4)
    let vc2cm = (v(xint.n2) + v(xint.n4))/2 - v(vcm)

    * preset every measure, so that a failed one is caught below
    let m_out_bit = 1e9
    let m_out_step = 1e9
    let m_sum_bit = 1e9
    let m_sum_step = 1e9
    let m_sampled = 1e9
    let m_shared = 1e9
    let m_shared_cm = 1e9

    * measure 40 ns after each integration, C1 once sampled and C2 once shared
    meas tran m_out_bit find vout at=$&tbit > /dev/null
    meas tran m_out_step find vout at=$&tstep > /dev/null
    meas tran m_sum_bit find vsum at=$&tbit > /dev/null
    meas tran m_sum_step find vsum at=$&tstep > /dev/null
    meas tran m_sampled find vc1 at=$&tsampled > /dev/null
    meas tran m_shared find vc2 at=$&tshared > /dev/null
    meas tran m_shared_cm find vc2cm at=$&tshared > /dev/null
    let missed = (m_out_bit gt 1e8) + (m_out_step gt 1e8) + (m_sum_bit gt 1e8) + (m_sum_step gt 1e8)
    let missed = missed + (m_sampled gt 1e8) + (m_shared gt 1e8) + (m_shared_cm gt 1e8)
    echo "out_bit = $&m_out_bit, out_step = $&m_out_step, sum_bit = $&m_sum_bit, sum_step = $&m_sum_step"
    echo "sampled = $&m_sampled, shared = $&m_shared, shared_cm = $&m_shared_cm"

    * store the run
    let index = const.run
    let const.out_bit[index] = m_out_bit
    let const.out_step[index] = m_out_step
    let const.sum_bit[index] = m_sum_bit
    let const.sum_step[index] = m_sum_step
    let const.sampled[index] = m_sampled
    let const.shared[index] = m_shared
    let const.shared_cm[index] = m_shared_cm
    let const.lost = const.lost + missed
    let const.run = const.run + 1
    destroy all
end
setplot const

* stop on any measure that did not run
if (lost > 0) | (run < 2)
  echo "ERROR: a measure of the transfer bench failed"
  quit 1
end

* take the step as the mean over both inputs
* The integrator inverts, so the gain is reported as a magnitude.
let change = out_step - out_bit
let first_step_mv = 1000*abs(change[0] + change[1])/2
let input_gain = abs(out_bit[0] - out_bit[1])/0.5
let share_ratio_effective = first_step_mv*1e-3/(0.52*input_gain)

* report the sign-independent residue of the input and the shared nodes
let bit_offset_mv = 1000*mean(out_bit)
let share_ratio_nodes = mean(shared)/mean(sampled)
let shared_cm_mv = 1000*mean(shared_cm)

echo "input_gain = $&input_gain"
echo "first_step_mv = $&first_step_mv"
echo "share_ratio_effective = $&share_ratio_effective"
echo "bit_offset_mv = $&bit_offset_mv"
echo "share_ratio_nodes = $&share_ratio_nodes"
echo "shared_cm_mv = $&shared_cm_mv"
quit 0
.endc
