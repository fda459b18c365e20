bias generator start-up

* set the stimulus timing, changed between runs
.param tramp=10n tpd=2u pdon=1 tpulse=100u wpulse=20n

* drive the supplies and PD
VDD avdd 0 pwl(0 0 {tramp} {vdd})
VCELL avdd avdd_cell 0
VPD pd_src 0 pwl(0 0 {tramp} {dvdd*pdon} {tpd} {dvdd*pdon} {tpd+1n} 0 {tpulse} 0 {tpulse+1n} {dvdd} {tpulse+1n+wpulse} {dvdd} {tpulse+2n+wpulse} 0)
RPD pd_src pd 100

X1 pd vcmi ibp_ota ibn_ota ibp_cmfb avdd_cell 0 bias

* load the outputs like the OTA and CMFB inputs
VOTAP dp1 ibp_ota 0
XLP1 dp1 dp1 avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=2
VCMFB dp2 ibp_cmfb 0
XLP2 dp2 dp2 avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=2
VOTAN ibn_ota dn1 0
XLN1 dn1 dn1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=2

* load VCMI like a summing node
RLOAD vcmi vload 300
XCLOAD vload 0 cap_cmim w=57.7u l=57.7u m=1

.control
save v(vcmi) i(vcell) i(votap) i(vcmfb) i(votan)

* release PD at 2 us
tran 2n 6u

* measure the power-down state
meas tran ipd avg i(vcell) from=1.5u to=1.95u
meas tran vcmi_pd find v(vcmi) at=1.95u
meas tran iota_pd find i(votap) at=1.95u
meas tran icmfb_pd find i(vcmfb) at=1.95u
meas tran iotan_pd find i(votan) at=1.95u

* find the last exit from the 1 % band
meas tran vfin find v(vcmi) at=5.9u
meas tran pfin find i(votap) at=5.9u
meas tran cfin find i(vcmfb) at=5.9u
meas tran nfin find i(votan) at=5.9u
meas tran irun avg i(vcell) from=5.5u to=5.9u
let err_v = abs(v(vcmi)/vfin - 1)
let err_p = abs(i(votap)/pfin - 1)
let err_c = abs(i(vcmfb)/cfin - 1)
let err_n = abs(i(votan)/nfin - 1)
meas tran tv when err_v=0.01 cross=last
meas tran tp when err_p=0.01 cross=last
meas tran tc when err_c=0.01 cross=last
meas tran tn when err_n=0.01 cross=last

* report the settling and the currents 2 us after release
meas tran p2 find i(votap) at=4u
meas tran c2 find i(vcmfb) at=4u
meas tran n2 find i(votan) at=4u
let settle_vcmi = (tv - 2u)*1e6
let settle_ibp_ota = (tp - 2u)*1e6
let settle_ibp_cmfb = (tc - 2u)*1e6
let settle_ibn_ota = (tn - 2u)*1e6
let settle_a = (settle_vcmi + settle_ibp_ota + abs(settle_vcmi - settle_ibp_ota))/2
let settle_b = (settle_ibp_cmfb + settle_ibn_ota + abs(settle_ibp_cmfb - settle_ibn_ota))/2
let settle = (settle_a + settle_b + abs(settle_a - settle_b))/2
let ipd_ua = abs(ipd)*1e6
let ioff = (abs(iota_pd) + abs(icmfb_pd) + abs(iotan_pd))*1e6
echo "settle_us = $&settle"
echo "settle_vcmi_us = $&settle_vcmi"
echo "settle_ibp_ota_us = $&settle_ibp_ota"
echo "settle_ibp_cmfb_us = $&settle_ibp_cmfb"
echo "settle_ibn_ota_us = $&settle_ibn_ota"
let p2u = p2*1e6
let c2u = c2*1e6
let n2u = n2*1e6
let vfinm = vfin*1e3
let pfinu = pfin*1e6
let cfinu = cfin*1e6
let nfinu = nfin*1e6
echo "ibp_ota_2us_ua = $&p2u"
echo "ibp_cmfb_2us_ua = $&c2u"
echo "ibn_ota_2us_ua = $&n2u"
echo "ibp_ota_ua = $&pfinu"
echo "ibp_cmfb_ua = $&cfinu"
echo "ibn_ota_ua = $&nfinu"
echo "vcmi_mv = $&vfinm"
echo "ipd_ua = $&ipd_ua"
* leave out the current that IBN_OTA passes on to its load
let iavdd = (irun - nfin)*1e6
echo "iavdd_ua = $&iavdd"
echo "ioff_pd_ua = $&ioff"
let vpdm = abs(vcmi_pd)*1e3
echo "vcmi_pd_mv = $&vpdm"

* ramp both supplies over 10 us with PD held low
alterparam tramp=10u
alterparam tpd=12u
alterparam pdon=0
reset
tran 5n 16u
meas tran vfin find v(vcmi) at=15.9u
meas tran pfin find i(votap) at=15.9u
meas tran cfin find i(vcmfb) at=15.9u
meas tran nfin find i(votan) at=15.9u
let err_v = abs(v(vcmi)/vfin - 1)
let err_p = abs(i(votap)/pfin - 1)
let err_c = abs(i(vcmfb)/cfin - 1)
let err_n = abs(i(votan)/nfin - 1)
meas tran tv when err_v=0.01 cross=last
meas tran tp when err_p=0.01 cross=last
meas tran tc when err_c=0.01 cross=last
meas tran tn when err_n=0.01 cross=last
let ta = (tv + tp + abs(tv - tp))/2
let tb = (tc + tn + abs(tc - tn))/2
let tlast = (ta + tb + abs(ta - tb))/2
let settle_ramp = ((tlast - 10u) + abs(tlast - 10u))/2*1e6
let ramp_ready = tlast*1e6
echo "settle_ramp_us = $&settle_ramp"
echo "ramp_ready_us = $&ramp_ready"

* pulse PD for 20 ns after a normal release
alterparam tramp=10n
alterparam tpd=2u
alterparam pdon=1
alterparam tpulse=5u
reset
tran 2n 9u
meas tran vfin find v(vcmi) at=8.9u
meas tran pfin find i(votap) at=8.9u
meas tran cfin find i(vcmfb) at=8.9u
meas tran nfin find i(votan) at=8.9u
let err_v = abs(v(vcmi)/vfin - 1)
let err_p = abs(i(votap)/pfin - 1)
let err_c = abs(i(vcmfb)/cfin - 1)
let err_n = abs(i(votan)/nfin - 1)
meas tran tv when err_v=0.01 cross=last
meas tran tp when err_p=0.01 cross=last
meas tran tc when err_c=0.01 cross=last
meas tran tn when err_n=0.01 cross=last
let ta = (tv + tp + abs(tv - tp))/2
let tb = (tc + tn + abs(tc - tn))/2
let tlast = (ta + tb + abs(ta - tb))/2
let settle_pulse = ((tlast - 5.021u) + abs(tlast - 5.021u))/2*1e6
echo "settle_pulse_us = $&settle_pulse"
.endc

.end
