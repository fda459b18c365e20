ota_offset OTA offset before and after autozero in the integrator's autozero loop

* Newton's method keeps ngspice's default of 100 iterations for the power-down
* operating point. With 1000, mismatch samples 5 and 26 at tt failed all of them
* before gmin stepping found the point, and with the default they gave the same
* figures in 77 CPU seconds against 126 (2026-12-27). An earlier run at ss_cold
* found that point by a transient operating point with the default; the sign-off
* runs this bench at tt alone.

* solve with KLU
* In mismatch sample 26 at tt, Sparse 1.3 needed source stepping for the
* power-down operating point, and the pivot order left by it made each
* factorisation of the transient about 14 times dearer, so the sample ran past
* the bench's time. KLU orders the matrix by AMD, found that operating point by
* dynamic gmin stepping, and gave sample 25 the same figures to six digits.
.option klu

* set the timing
* Each normal autozero lasts 210 ns, as from clock 2 to the falling edge of
* clock 4, and d is the step between the switches at its start and end.
.param d=3n tr=0.1n tac=41.7n
.param tw=200n tq=2000n ta0=2600n te0=4100n
.param ta1=4600n te1=4810n ta2=5200n te2=5410n ta3=5800n te3=6010n
.param tend=6400n

* pass the strobe times to the control section
.csparam traw={tq+500n}
.csparam tout={te0-1n}
.csparam taz={te0+400n}
.csparam tdrift={te0+300n}
.csparam taz2={ta2-10n}
.csparam taz3={ta3-10n}
.csparam taz4={tend-10n}
.csparam tstop={tend}

* supply the rails
vavdd avddsrc 0 {vdd}
ravdd avddsrc avdd 0.5
vdvdd dvdd 0 {dvdd}

* drive VCM from the board through 50 ohm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 50

* bias cell and integrator core, outputs joined to the feedback side
xbias pd vcmi ibp_ota ibn_ota ibp_cmfb avdd 0 bias
xint vinp vinm vrefp vrefm vcm vcmi s_smp s_rv s_cm s_sh s_is s_ix s_sz s_ov s_oo s_az s_as s_ac park
+ ibp_ota ibn_ota ibp_cmfb outp outm outp outm avdd 0 integrator

* load the outputs with the comparator filter and the comparator, held in reset
xfilt outp outm filtp filtm 0 cmpfilter
xcmp filtm filtp 0 dec decb avdd 0 dvdd 0 comparator

* hold the inputs and references at their levels, C1 and C3 idle
vvin vinsrc 0 0.6
rvinp vinsrc vinp 50
rvinm vinsrc vinm 50
vvrefp vrefp 0 0.86
vvrefm vrefm 0 0.34
vsmp s_smp 0 0
vsh s_sh 0 0

* load VCMI with its route
xw_vcmi vcmi 0 cparasitic C=80f

* hold the auxiliary gates at VCM for the raw offset
* These bench switches are the project's own bootstrapped switch, so that they
* pass VCM at every corner. They stay on the gates, off, for the rest of the run.
xhold_p vcm xint.gap hold avdd 0 vcm sw_boot
xhold_m vcm xint.gam hold avdd 0 vcm sw_boot

* drive PD and the static enables through 100 ohm
vpd pdsrc 0 pwl(0 {dvdd} {tw} {dvdd} {tw+tr} 0)
rpd pdsrc pd 100
vpark parksrc 0 pwl(0 {dvdd} {tw} {dvdd} {tw+tr} 0)
rpark parksrc park 100
xw_park park 0 cparasitic C=60f
vhold holdsrc 0 pwl(0 0 {tw+1n} 0 {tw+1n+tr} {dvdd} {ta0-10n} {dvdd} {ta0-10n+tr} 0)
rhold holdsrc hold 100
xw_hold hold 0 cparasitic C=40f
vrv rvsrc 0 {dvdd}
rrv rvsrc s_rv 100
xw_rv s_rv 0 cparasitic C=40f
vis issrc 0 0
ris issrc s_is 100
xw_is s_is 0 cparasitic C=40f
vix ixsrc 0 0
rix ixsrc s_ix 100
xw_ix s_ix 0 cparasitic C=40f
vcm_en cmsrc 0 pwl(0 0 {tw+d} 0 {tw+d+tr} {dvdd})
rcm_en cmsrc s_cm 100
xw_cm s_cm 0 cparasitic C=40f

* open CINT's plate at each autozero start, close it four steps after each end
vsoo oosrc 0 pwl(0 0
+ {tq+2*d} 0 {tq+2*d+tr} {dvdd} {ta0} {dvdd} {ta0+tr} 0
+ {te0+4*d} 0 {te0+4*d+tr} {dvdd} {ta1} {dvdd} {ta1+tr} 0
+ {te1+4*d} 0 {te1+4*d+tr} {dvdd} {ta2} {dvdd} {ta2+tr} 0
+ {te2+4*d} 0 {te2+4*d+tr} {dvdd} {ta3} {dvdd} {ta3+tr} 0
+ {te3+4*d} 0 {te3+4*d+tr} {dvdd})
rsoo oosrc s_oo 100
xw_oo s_oo 0 cparasitic C=40f

* hold CINT's plate on VCM from two steps after each start to three after each end
vsov ovsrc 0 pwl(0 0 {tw+d} 0 {tw+d+tr} {dvdd}
+ {tq+d} {dvdd} {tq+d+tr} 0 {ta0+2*d} 0 {ta0+2*d+tr} {dvdd}
+ {te0+3*d} {dvdd} {te0+3*d+tr} 0 {ta1+2*d} 0 {ta1+2*d+tr} {dvdd}
+ {te1+3*d} {dvdd} {te1+3*d+tr} 0 {ta2+2*d} 0 {ta2+2*d+tr} {dvdd}
+ {te2+3*d} {dvdd} {te2+3*d+tr} 0 {ta3+2*d} 0 {ta3+2*d+tr} {dvdd}
+ {te3+3*d} {dvdd} {te3+3*d+tr} 0)
rsov ovsrc s_ov 100
xw_ov s_ov 0 cparasitic C=40f

* tie the summing nodes to VCMI from one step after each start to two after each end
vssz szsrc 0 pwl(0 {dvdd}
+ {tq} {dvdd} {tq+tr} 0 {ta0+d} 0 {ta0+d+tr} {dvdd}
+ {te0+2*d} {dvdd} {te0+2*d+tr} 0 {ta1+d} 0 {ta1+d+tr} {dvdd}
+ {te1+2*d} {dvdd} {te1+2*d+tr} 0 {ta2+d} 0 {ta2+d+tr} {dvdd}
+ {te2+2*d} {dvdd} {te2+2*d+tr} 0 {ta3+d} 0 {ta3+d+tr} {dvdd}
+ {te3+2*d} {dvdd} {te3+2*d+tr} 0)
rssz szsrc s_sz 100
xw_sz s_sz 0 cparasitic C=40f

* put the outputs on CA from one step after each start to each end
vsaz azsrc 0 pwl(0 0
+ {ta0+d} 0 {ta0+d+tr} {dvdd} {te0} {dvdd} {te0+tr} 0
+ {ta1+d} 0 {ta1+d+tr} {dvdd} {te1} {dvdd} {te1+tr} 0
+ {ta2+d} 0 {ta2+d+tr} {dvdd} {te2} {dvdd} {te2+tr} 0
+ {ta3+d} 0 {ta3+d+tr} {dvdd} {te3} {dvdd} {te3+tr} 0)
rsaz azsrc s_az 100
xw_az s_az 0 cparasitic C=40f

* keep the auxiliary gates on CS outside autozero
vsas assrc 0 pwl(0 {dvdd}
+ {ta0} {dvdd} {ta0+tr} 0 {te0+d} 0 {te0+d+tr} {dvdd}
+ {ta1} {dvdd} {ta1+tr} 0 {te1+d} 0 {te1+d+tr} {dvdd}
+ {ta2} {dvdd} {ta2+tr} 0 {te2+d} 0 {te2+d+tr} {dvdd}
+ {ta3} {dvdd} {ta3+tr} 0 {te3+d} 0 {te3+d+tr} {dvdd})
rsas assrc s_as 100
xw_as s_as 0 cparasitic C=40f

* join CA and CS through the first autozero, then share them after each end
vsac acsrc 0 pwl(0 0
+ {ta0+d} 0 {ta0+d+tr} {dvdd} {te0+tac} {dvdd} {te0+tac+tr} 0
+ {te1+d} 0 {te1+d+tr} {dvdd} {te1+tac} {dvdd} {te1+tac+tr} 0
+ {te2+d} 0 {te2+d+tr} {dvdd} {te2+tac} {dvdd} {te2+tac+tr} 0
+ {te3+d} 0 {te3+d+tr} {dvdd} {te3+tac} {dvdd} {te3+tac+tr} 0)
rsac acsrc s_ac 100
xw_ac s_ac 0 cparasitic C=40f

.control
save v(xint.sp) v(xint.sm) v(outp) v(outm)
* print every 1 ns, with steps of up to 5 ns where the core is quiet
* With the default cap of 1 ns most steps were set by the cap. In mismatch
* samples 5 and 26 at tt a 5 ns cap moved no offset by more than 0.04 uV, and
* sample 5 took 124 CPU seconds against 223 (2026-12-27).
tran 1n $&tstop 0 5n

* form the input and output differentials
let vin = v(xint.sp) - v(xint.sm)
let vout = v(outp) - v(outm)

* preset every figure, so that a failed measure is caught below
let vos_raw = 1e9
let vout_az = 1e9
let vos_az = 1e9
let vos_az_early = 1e9
let vos_az2 = 1e9
let vos_az3 = 1e9
let vos_az4 = 1e9

* measure after each release
meas tran vos_raw find vin at=$&traw > /dev/null
meas tran vout_az find vout at=$&tout > /dev/null
meas tran vos_az find vin at=$&taz > /dev/null
meas tran vos_az_early find vin at=$&tdrift > /dev/null
meas tran vos_az2 find vin at=$&taz2 > /dev/null
meas tran vos_az3 find vin at=$&taz3 > /dev/null
meas tran vos_az4 find vin at=$&taz4 > /dev/null

* stop on any measure that did not run
let failed = (vos_raw gt 1e8) + (vout_az gt 1e8) + (vos_az gt 1e8) + (vos_az_early gt 1e8)
let failed = failed + (vos_az2 gt 1e8) + (vos_az3 gt 1e8) + (vos_az4 gt 1e8)
if failed > 0
  echo "ERROR: a measure of the offset bench failed"
  quit 1
end

* report in mV, and the drift before the first strobe in uV
let vos_raw_mv = 1000*vos_raw
let vout_az_mv = 1000*vout_az
let vos_az_first_mv = 1000*vos_az
let vos_az2_mv = 1000*vos_az2
let vos_az3_mv = 1000*vos_az3

* judge the residual after the averaging cycles, not the first autozero alone
let vos_az_mv = 1000*vos_az4
let vos_az_drift_uv = 1e6*(vos_az - vos_az_early)
echo "vos_raw_mv = $&vos_raw_mv"
echo "vout_az_mv = $&vout_az_mv"
echo "vos_az_first_mv = $&vos_az_first_mv"
echo "vos_az2_mv = $&vos_az2_mv"
echo "vos_az3_mv = $&vos_az3_mv"
echo "vos_az_mv = $&vos_az_mv"
echo "vos_az_drift_uv = $&vos_az_drift_uv"
quit 0
.endc
