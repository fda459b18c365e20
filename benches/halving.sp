halving charge-sharing ratio of C1 and C2 in the integrator core

.option itl1=1000
.param tr=0.2n

* supplies, bias and board levels
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd 0 0
xbias pd vcmi ibp_ota ibn_ota ibp_cmfb avdd 0 bias
vvcm vcmsource 0 0.6
rvcm vcmsource vcm 50
vvrefp vrefpsource 0 0.86
rvrefp vrefpsource vrefp 50
vvrefm vrefmsource 0 0.34
rvrefm vrefmsource vrefm 50
vvin vinsource 0 0.6
rvinp vinsource vinp 50
rvinm vinsource vinm 50

* integrator core, outputs joined, comparator filter as their load
xint vinp vinm vrefp vrefm vcm vcmi s_smp s_rv s_cm s_sh s_is s_ix s_sz s_ov s_oo s_az s_as s_ac park
+ ibp_ota ibn_ota ibp_cmfb outp outm outp outm avdd 0 integrator
xfilt outp outm filtp filtm 0 cmpfilter

* phases: park, sample, reset C2, share C1 with C2
* C1 samples VREFP (VREFM), C2 samples the input at VCM, C2 is reset to VCM
* and VCMI, then the share leaves C1's and C2's nodes at VCM plus half of
* C1's sampled step. This is the first share of a conversion only. A coupling
* between C1's and C2's nodes, which takes charge from the floating C1 while C2
* is reset in later bit cycles, barely moves this ratio, and adc_dc judges it.
vpark park 0 pwl(0 {dvdd} 100n {dvdd} {100n+tr} 0)
vsmp s_smp 0 pwl(0 0 150n 0 {150n+tr} {dvdd} 500n {dvdd} {500n+tr} 0)
vrv s_rv 0 {dvdd}
vcm_en s_cm 0 pwl(0 0 520n 0 {520n+tr} {dvdd} 600n {dvdd} {600n+tr} 0)
vsh s_sh 0 pwl(0 0 640n 0 {640n+tr} {dvdd} 780n {dvdd} {780n+tr} 0)
vsz s_sz 0 {dvdd}
vov s_ov 0 {dvdd}
vis s_is 0 0
vix s_ix 0 0
voo s_oo 0 0
vaz s_az 0 0
vas s_as 0 0
vac s_ac 0 0

.control
save v(xint.n1) v(xint.n2) v(xint.n3) v(xint.n4) v(vcm) v(vrefp) v(vrefm)
tran 1n 800n

* sampled steps of C1 and the shared levels, about VCM
let step_p = -1
let step_m = -1
let shared_p = -1
let shared_m = -1
let vcm_level = -1
meas tran step_p find v(xint.n1) at=495n
meas tran step_m find v(xint.n3) at=495n
meas tran shared_p find v(xint.n2) at=775n
meas tran shared_m find v(xint.n4) at=775n
meas tran vcm_level find v(vcm) at=775n
if (step_p < 0) | (step_m < 0) | (shared_p < 0) | (shared_m < 0) | (vcm_level < 0)
  echo "ERROR: a level of the halving bench was not measured"
  quit 1
end

* differential ratio, as the summing nodes see it, and the common-mode shift
let ratio = (shared_p - shared_m)/(step_p - step_m)
let ratio_error_pct = 100*abs(ratio - 0.5)/0.5
let shift_mv = 1000*abs((shared_p + shared_m)/2 - vcm_level)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "shared_cm_shift_mv = $&shift_mv"
.endc
.end
