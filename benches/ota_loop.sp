ota_loop OTA and CMFB loop gain in the integrator, integrate, hold and autozero loads

* The operating point needs more Newton iterations than the default allows,
* or ngspice falls back to a transient op that has not settled.
.option itl1=1000

.param vcmlevel=0.6 vcmilevel=0.2

* supplies, one each for the OTA and the CMFB so that both currents can be read
vavdd avdd 0 {vdd}
vavddcmfb avddcmfb 0 {vdd}

* references, VCM and VCMI through a few ohms
vvcm vcmsource 0 {vcmlevel}
vvcmi vcmisource 0 {vcmilevel}
rvcm vcmsource vcm 5
rvcmi vcmisource vcmi 5

* OTA and CMFB with bench bias currents
xota sump summ otap otam auxp auxm vcmfb ibp ibn avdd 0 ota
xcmfb outp outm vcm vcmfb ibpcmfb avddcmfb 0 cmfb
iotap ibp 0 10u
iotan 0 ibn 10u
icmfb ibpcmfb 0 10u

* loop probes between the OTA outputs and their loads
vprobep outp otap dc 0 ac 0
vprobem outm otam dc 0 ac 0
iinjectp 0 otap dc 0 ac 0
iinjectm 0 otam dc 0 ac 0

* configuration selectors, 0 or 1, set from the control section
vintegrate integrate 0 0
vhold hold 0 0
vautozero autozero 0 0
vjoined joined 0 0

* switch gates, at the source level plus the supply when on (bootstrapped
* switches) or at the supply (plain NMOS)
bgcint gcint 0 v={vcmlevel+vdd}*(v(integrate)+v(hold))
bgcintvcm gcintvcm 0 v={vcmlevel+vdd}*(v(autozero)+v(joined))
bgc2 gc2 0 v={vdd}*v(integrate)
bgc2reset gc2reset 0 v={vdd}*(1-v(integrate))
bgc2left gc2left 0 v={vcmlevel+vdd}
bgzero gzero 0 v={vdd}*(v(autozero)+v(joined))
bgaux gaux 0 v={vcmlevel+vdd}*(v(autozero)+v(joined))
bgstore gstore 0 v={vcmlevel+vdd}*(v(integrate)+v(hold)+v(joined))

* output loads, wiring and comparator input
xwireoutp outp 0 cparasitic C=0.2p
xwireoutm outm 0 cparasitic C=0.2p
xcomparatorp outp 0 cparasitic C=50f
xcomparatorm outm 0 cparasitic C=50f

* summing node wiring
xwiresump sump 0 cparasitic C=0.3p
xwiresumm summ 0 cparasitic C=0.3p

* CINT from each output to the opposite summing node, bottom plate on the output side
xswcintp outp gcint cintp 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xcintp summ cintp cap_cmim w=57.7u l=57.7u m=1
xswcintm outm gcint cintm 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xcintm sump cintm cap_cmim w=57.7u l=57.7u m=1

* CINT output plate held at VCM during autozero
xswcintvcmp cintp gcintvcm vcm 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xswcintvcmm cintm gcintvcm vcm 0 sg13_lv_nmos w=3.6u l=0.13u ng=1

* C2, right plate on the summing node through a plain NMOS, left plate on VCM
xswc2p sump gc2 c2rightp 0 sg13_lv_nmos w=3u l=0.13u ng=1
xc2p c2rightp c2leftp cap_cmim w=57.7u l=57.7u m=1
xswc2leftp c2leftp gc2left vcm 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xswc2m summ gc2 c2rightm 0 sg13_lv_nmos w=3u l=0.13u ng=1
xc2m c2rightm c2leftm cap_cmim w=57.7u l=57.7u m=1
xswc2leftm c2leftm gc2left vcm 0 sg13_lv_nmos w=3.6u l=0.13u ng=1

* C2 right plate reset to VCMI whenever it is off the summing node
xswc2resetp c2rightp gc2reset vcmi 0 sg13_lv_nmos w=3u l=0.13u ng=1
xswc2resetm c2rightm gc2reset vcmi 0 sg13_lv_nmos w=3u l=0.13u ng=1

* summing nodes tied to VCMI during autozero
xswzerop sump gzero vcmi 0 sg13_lv_nmos w=3u l=0.13u ng=1
xswzerom summ gzero vcmi 0 sg13_lv_nmos w=3u l=0.13u ng=1

* each output onto the opposite auxiliary gate and its CA
xswauxp outp gaux auxm 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xcam auxm 0 cap_cmim w=14.14u l=14.14u m=1
xswauxm outm gaux auxp 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xcap auxp 0 cap_cmim w=14.14u l=14.14u m=1

* CS on the auxiliary gate outside autozero, and joined to CA in the first autozero
xswstorep auxp gstore storep 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xcsp storep 0 cap_cmim w=40u l=40u m=1
xswstorem auxm gstore storem 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xcsm storem 0 cap_cmim w=40u l=40u m=1

* DC levels of the held nodes
* The summing nodes and CS float between autozeros, and the gate current of
* the switches that are on would carry them off in an operating point. These
* bench resistors stand for the last autozero: 10 Mohm to the reference, and
* 1 Gohm across each CINT so that the differential output has a DC level.
* Their poles lie below 2 kHz, far under the crossovers. CS is held through
* 10 kohm while it sits on the auxiliary gate, since the off autozero switch
* would otherwise feed the output back to that gate below 100 Hz.
rholdsump sump stimulusp 10meg
rholdsumm summ stimulusm 10meg
rholdintp outp summ 1g
rholdintm outm sump 1g
rholdstorep storep vcm 10meg
rholdstorem storem vcm 10meg

* gain stimulus, in series with the summing node hold resistors
* The OTA gain is read in its own run, with the probes at zero, because a
* voltage injection lifts the load off the output when the loop gain is high.
vstimulusp stimulusp vcmi dc 0 ac 0
vstimulusm stimulusm vcmi dc 0 ac 0

.control
set num_threads=1

* integrate
alter vintegrate dc = 1
alter @rholdstorep[resistance] = 10e3
alter @rholdstorem[resistance] = 10e3
op
let iavdd_ota_ua = -i(vavdd)*1e6
let iavdd_cmfb_ua = -i(vavddcmfb)*1e6
set iavdd_ota_ua = $&iavdd_ota_ua
set iavdd_cmfb_ua = $&iavdd_cmfb_ua
let outcm_int_mv = 1000*(v(otap)+v(otam))/2
let sumcm_int_mv = 1000*(v(sump)+v(summ))/2
let auxcm_int_mv = 1000*(v(auxp)+v(auxm))/2
set outcm_int_mv = $&outcm_int_mv
set auxcm_int_mv = $&auxcm_int_mv
if abs(outcm_int_mv-600) > 60
  echo "ERROR: output common mode more than 60 mV from VCM in integrate"
  quit 1
end
if abs(sumcm_int_mv-200) > 30
  echo "ERROR: summing nodes more than 30 mV from VCMI in integrate"
  quit 1
end

* differential voltage injection
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
alter @vprobem[acphase] = 180
ac dec 40 10 3g

* differential current injection
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0
alter @vprobem[acphase] = 0
alter @iinjectp[acmag] = 1
alter @iinjectm[acmag] = 1
alter @iinjectm[acphase] = 180
ac dec 40 10 3g

* common-mode current injection
alter @iinjectm[acphase] = 0
ac dec 40 10 3g

* common-mode voltage injection
alter @iinjectp[acmag] = 0
alter @iinjectm[acmag] = 0
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
ac dec 40 10 3g
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0

* differential stimulus for the gain
alter @vstimulusp[acmag] = 1
alter @vstimulusm[acmag] = 1
alter @vstimulusm[acphase] = 180
ac dec 40 10 3g
alter @vstimulusp[acmag] = 0
alter @vstimulusm[acmag] = 0
alter @vstimulusm[acphase] = 0

* stop if an analysis was lost, since the loop gains read plots by name
strcmp plotcheck $curplot ac5
if $plotcheck <> 0
  echo "ERROR: an analysis of the integrate runs is missing"
  quit 1
end

* integrate, differential loop by double injection
* Middlebrook's voltage and current loop gains combine into the return ratio
* T = (Tv Ti - 1)/(Tv + Ti + 2), which needs no assumption about the loading
* on either side of the probe.
let vx = (ac1.v(otap)-ac1.v(otam))/2
let ix = (ac2.i(vprobep)-ac2.i(vprobem))/2
let tv = -vx/(vx+1)
let ti = -(1+ix)/ix
let tint = (tv*ti-1)/(tv+ti+2)
let dbint = db(tint)
let phaseint = 180/pi*cph(tint)
let int_cross_hz = -1
let int_phase_deg = 1000
meas ac int_cross_hz when dbint=0 cross=last
meas ac int_phase_deg find phaseint at=$&int_cross_hz
if (int_cross_hz < 0) | (int_phase_deg > 999) | (mag(tint[0]) < 10)
  echo "ERROR: no differential crossover in integrate"
  quit 1
end
let pm_int_deg = 180+int_phase_deg
let ugf_int_mhz = int_cross_hz/1e6
set pm_int_deg = $&pm_int_deg
set ugf_int_mhz = $&ugf_int_mhz
if (pm_int_deg < 0) | (pm_int_deg > 180)
  echo "ERROR: differential phase out of range in integrate"
  quit 1
end

* integrate, common-mode loop by double injection
let vx = (ac4.v(otap)+ac4.v(otam))/2
let ix = (ac3.i(vprobep)+ac3.i(vprobem))/2
let tv = -vx/(vx+1)
let ti = -(1+ix)/ix
let cint = (tv*ti-1)/(tv+ti+2)
let cmdbint = db(cint)
let cmphaseint = 180/pi*cph(cint)
let int_cm_cross_hz = -1
let int_cm_phase_deg = 1000
meas ac int_cm_cross_hz when cmdbint=0 cross=last
meas ac int_cm_phase_deg find cmphaseint at=$&int_cm_cross_hz
if (int_cm_cross_hz < 0) | (int_cm_phase_deg > 999) | (real(cint[0]) < 10)
  echo "ERROR: no common-mode crossover in integrate"
  quit 1
end
let cm_pm_int_deg = 180+int_cm_phase_deg
let cm_ugf_int_mhz = int_cm_cross_hz/1e6
set cm_pm_int_deg = $&cm_pm_int_deg
set cm_ugf_int_mhz = $&cm_ugf_int_mhz
if (cm_pm_int_deg < 0) | (cm_pm_int_deg > 180)
  echo "ERROR: common-mode phase out of range in integrate"
  quit 1
end

* integrate, OTA gain at 10 Hz with the loop closed
let gainint = (ac5.v(otap)-ac5.v(otam))/(ac5.v(sump)-ac5.v(summ))
if real(gainint[0]) < 1
  echo "ERROR: OTA gain lost or inverted in integrate"
  quit 1
end
let gain_int_db = db(gainint[0])
set gain_int_db = $&gain_int_db

* hold
alter vintegrate dc = 0
alter vhold dc = 1
op
let outcm_hold_mv = 1000*(v(otap)+v(otam))/2
let sumcm_hold_mv = 1000*(v(sump)+v(summ))/2
let auxcm_hold_mv = 1000*(v(auxp)+v(auxm))/2
set outcm_hold_mv = $&outcm_hold_mv
set auxcm_hold_mv = $&auxcm_hold_mv
if abs(outcm_hold_mv-600) > 60
  echo "ERROR: output common mode more than 60 mV from VCM in hold"
  quit 1
end
if abs(sumcm_hold_mv-200) > 30
  echo "ERROR: summing nodes more than 30 mV from VCMI in hold"
  quit 1
end

* differential voltage injection
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
alter @vprobem[acphase] = 180
ac dec 40 10 3g

* differential current injection
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0
alter @vprobem[acphase] = 0
alter @iinjectp[acmag] = 1
alter @iinjectm[acmag] = 1
alter @iinjectm[acphase] = 180
ac dec 40 10 3g

* common-mode current injection
alter @iinjectm[acphase] = 0
ac dec 40 10 3g

* common-mode voltage injection
alter @iinjectp[acmag] = 0
alter @iinjectm[acmag] = 0
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
ac dec 40 10 3g
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0

* differential stimulus for the gain
alter @vstimulusp[acmag] = 1
alter @vstimulusm[acmag] = 1
alter @vstimulusm[acphase] = 180
ac dec 40 10 3g
alter @vstimulusp[acmag] = 0
alter @vstimulusm[acmag] = 0
alter @vstimulusm[acphase] = 0

* check the plot count
strcmp plotcheck $curplot ac10
if $plotcheck <> 0
  echo "ERROR: an analysis of the hold runs is missing"
  quit 1
end

* hold, differential loop by double injection
let vx = (ac6.v(otap)-ac6.v(otam))/2
let ix = (ac7.i(vprobep)-ac7.i(vprobem))/2
let tv = -vx/(vx+1)
let ti = -(1+ix)/ix
let thold = (tv*ti-1)/(tv+ti+2)
let dbhold = db(thold)
let phasehold = 180/pi*cph(thold)
let hold_cross_hz = -1
let hold_phase_deg = 1000
meas ac hold_cross_hz when dbhold=0 cross=last
meas ac hold_phase_deg find phasehold at=$&hold_cross_hz
if (hold_cross_hz < 0) | (hold_phase_deg > 999) | (mag(thold[0]) < 10)
  echo "ERROR: no differential crossover in hold"
  quit 1
end
let pm_hold_deg = 180+hold_phase_deg
let ugf_hold_mhz = hold_cross_hz/1e6
set pm_hold_deg = $&pm_hold_deg
set ugf_hold_mhz = $&ugf_hold_mhz
if (pm_hold_deg < 0) | (pm_hold_deg > 180)
  echo "ERROR: differential phase out of range in hold"
  quit 1
end

* hold, common-mode loop by double injection
let vx = (ac9.v(otap)+ac9.v(otam))/2
let ix = (ac8.i(vprobep)+ac8.i(vprobem))/2
let tv = -vx/(vx+1)
let ti = -(1+ix)/ix
let chold = (tv*ti-1)/(tv+ti+2)
let cmdbhold = db(chold)
let cmphasehold = 180/pi*cph(chold)
let hold_cm_cross_hz = -1
let hold_cm_phase_deg = 1000
meas ac hold_cm_cross_hz when cmdbhold=0 cross=last
meas ac hold_cm_phase_deg find cmphasehold at=$&hold_cm_cross_hz
if (hold_cm_cross_hz < 0) | (hold_cm_phase_deg > 999) | (real(chold[0]) < 10)
  echo "ERROR: no common-mode crossover in hold"
  quit 1
end
let cm_pm_hold_deg = 180+hold_cm_phase_deg
let cm_ugf_hold_mhz = hold_cm_cross_hz/1e6
set cm_pm_hold_deg = $&cm_pm_hold_deg
set cm_ugf_hold_mhz = $&cm_ugf_hold_mhz
if (cm_pm_hold_deg < 0) | (cm_pm_hold_deg > 180)
  echo "ERROR: common-mode phase out of range in hold"
  quit 1
end

* hold, OTA gain at 10 Hz with the loop closed
let gainhold = (ac10.v(otap)-ac10.v(otam))/(ac10.v(sump)-ac10.v(summ))
if real(gainhold[0]) < 1
  echo "ERROR: OTA gain lost or inverted in hold"
  quit 1
end
let gain_hold_db = db(gainhold[0])
set gain_hold_db = $&gain_hold_db

* autozero
alter vhold dc = 0
alter vautozero dc = 1
alter @rholdstorep[resistance] = 10e6
alter @rholdstorem[resistance] = 10e6
op
let outcm_az_mv = 1000*(v(otap)+v(otam))/2
let sumcm_az_mv = 1000*(v(sump)+v(summ))/2
let auxcm_az_mv = 1000*(v(auxp)+v(auxm))/2
set outcm_az_mv = $&outcm_az_mv
set auxcm_az_mv = $&auxcm_az_mv
if abs(outcm_az_mv-600) > 60
  echo "ERROR: output common mode more than 60 mV from VCM in autozero"
  quit 1
end
if abs(sumcm_az_mv-200) > 30
  echo "ERROR: summing nodes more than 30 mV from VCMI in autozero"
  quit 1
end

* differential voltage injection
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
alter @vprobem[acphase] = 180
ac dec 40 10 3g

* differential current injection
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0
alter @vprobem[acphase] = 0
alter @iinjectp[acmag] = 1
alter @iinjectm[acmag] = 1
alter @iinjectm[acphase] = 180
ac dec 40 10 3g

* common-mode current injection
alter @iinjectm[acphase] = 0
ac dec 40 10 3g

* common-mode voltage injection
alter @iinjectp[acmag] = 0
alter @iinjectm[acmag] = 0
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
ac dec 40 10 3g
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0

* check the plot count
strcmp plotcheck $curplot ac14
if $plotcheck <> 0
  echo "ERROR: an analysis of the autozero runs is missing"
  quit 1
end

* autozero, differential loop by double injection
let vx = (ac11.v(otap)-ac11.v(otam))/2
let ix = (ac12.i(vprobep)-ac12.i(vprobem))/2
let tv = -vx/(vx+1)
let ti = -(1+ix)/ix
let taz = (tv*ti-1)/(tv+ti+2)
let dbaz = db(taz)
let phaseaz = 180/pi*cph(taz)
let az_cross_hz = -1
let az_phase_deg = 1000
meas ac az_cross_hz when dbaz=0 cross=last
meas ac az_phase_deg find phaseaz at=$&az_cross_hz
if (az_cross_hz < 0) | (az_phase_deg > 999) | (mag(taz[0]) < 10)
  echo "ERROR: no differential crossover in autozero"
  quit 1
end
let pm_az_deg = 180+az_phase_deg
let ugf_az_mhz = az_cross_hz/1e6
set pm_az_deg = $&pm_az_deg
set ugf_az_mhz = $&ugf_az_mhz
if (pm_az_deg < 0) | (pm_az_deg > 180)
  echo "ERROR: differential phase out of range in autozero"
  quit 1
end

* autozero, common-mode loop by double injection
let vx = (ac14.v(otap)+ac14.v(otam))/2
let ix = (ac13.i(vprobep)+ac13.i(vprobem))/2
let tv = -vx/(vx+1)
let ti = -(1+ix)/ix
let caz = (tv*ti-1)/(tv+ti+2)
let cmdbaz = db(caz)
let cmphaseaz = 180/pi*cph(caz)
let az_cm_cross_hz = -1
let az_cm_phase_deg = 1000
meas ac az_cm_cross_hz when cmdbaz=0 cross=last
meas ac az_cm_phase_deg find cmphaseaz at=$&az_cm_cross_hz
if (az_cm_cross_hz < 0) | (az_cm_phase_deg > 999) | (real(caz[0]) < 10)
  echo "ERROR: no common-mode crossover in autozero"
  quit 1
end
let cm_pm_az_deg = 180+az_cm_phase_deg
let cm_ugf_az_mhz = az_cm_cross_hz/1e6
set cm_pm_az_deg = $&cm_pm_az_deg
set cm_ugf_az_mhz = $&cm_ugf_az_mhz
if (cm_pm_az_deg < 0) | (cm_pm_az_deg > 180)
  echo "ERROR: common-mode phase out of range in autozero"
  quit 1
end

* auxiliary path polarity, which the autozero loop needs
let auxgain = (ac11.v(otap)-ac11.v(otam))/(ac11.v(auxp)-ac11.v(auxm))
if real(auxgain[0]) < 1
  echo "ERROR: auxiliary gain lost or inverted"
  quit 1
end

* first autozero
alter vautozero dc = 0
alter vjoined dc = 1
op
let outcm_first_mv = 1000*(v(otap)+v(otam))/2
let sumcm_first_mv = 1000*(v(sump)+v(summ))/2
let auxcm_first_mv = 1000*(v(auxp)+v(auxm))/2
set outcm_first_mv = $&outcm_first_mv
set auxcm_first_mv = $&auxcm_first_mv
if abs(outcm_first_mv-600) > 60
  echo "ERROR: output common mode more than 60 mV from VCM in first autozero"
  quit 1
end
if abs(sumcm_first_mv-200) > 30
  echo "ERROR: summing nodes more than 30 mV from VCMI in first autozero"
  quit 1
end

* differential voltage injection
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
alter @vprobem[acphase] = 180
ac dec 40 10 3g

* differential current injection
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0
alter @vprobem[acphase] = 0
alter @iinjectp[acmag] = 1
alter @iinjectm[acmag] = 1
alter @iinjectm[acphase] = 180
ac dec 40 10 3g

* common-mode current injection
alter @iinjectm[acphase] = 0
ac dec 40 10 3g

* common-mode voltage injection
alter @iinjectp[acmag] = 0
alter @iinjectm[acmag] = 0
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
ac dec 40 10 3g
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0

* check the plot count
strcmp plotcheck $curplot ac18
if $plotcheck <> 0
  echo "ERROR: an analysis of the first autozero runs is missing"
  quit 1
end

* first autozero, differential loop by double injection
let vx = (ac15.v(otap)-ac15.v(otam))/2
let ix = (ac16.i(vprobep)-ac16.i(vprobem))/2
let tv = -vx/(vx+1)
let ti = -(1+ix)/ix
let tfirst = (tv*ti-1)/(tv+ti+2)
let dbfirst = db(tfirst)
let phasefirst = 180/pi*cph(tfirst)
let first_cross_hz = -1
let first_phase_deg = 1000
meas ac first_cross_hz when dbfirst=0 cross=last
meas ac first_phase_deg find phasefirst at=$&first_cross_hz
if (first_cross_hz < 0) | (first_phase_deg > 999) | (mag(tfirst[0]) < 10)
  echo "ERROR: no differential crossover in first autozero"
  quit 1
end
let pm_first_deg = 180+first_phase_deg
let ugf_first_mhz = first_cross_hz/1e6
set pm_first_deg = $&pm_first_deg
set ugf_first_mhz = $&ugf_first_mhz
if (pm_first_deg < 0) | (pm_first_deg > 180)
  echo "ERROR: differential phase out of range in first autozero"
  quit 1
end

* first autozero, common-mode loop by double injection
let vx = (ac18.v(otap)+ac18.v(otam))/2
let ix = (ac17.i(vprobep)+ac17.i(vprobem))/2
let tv = -vx/(vx+1)
let ti = -(1+ix)/ix
let cfirst = (tv*ti-1)/(tv+ti+2)
let cmdbfirst = db(cfirst)
let cmphasefirst = 180/pi*cph(cfirst)
let first_cm_cross_hz = -1
let first_cm_phase_deg = 1000
meas ac first_cm_cross_hz when cmdbfirst=0 cross=last
meas ac first_cm_phase_deg find cmphasefirst at=$&first_cm_cross_hz
if (first_cm_cross_hz < 0) | (first_cm_phase_deg > 999) | (real(cfirst[0]) < 10)
  echo "ERROR: no common-mode crossover in first autozero"
  quit 1
end
let cm_pm_first_deg = 180+first_cm_phase_deg
let cm_ugf_first_mhz = first_cm_cross_hz/1e6
set cm_pm_first_deg = $&cm_pm_first_deg
set cm_ugf_first_mhz = $&cm_ugf_first_mhz
if (cm_pm_first_deg < 0) | (cm_pm_first_deg > 180)
  echo "ERROR: common-mode phase out of range in first autozero"
  quit 1
end

* collect the figures, which were carried out of their own plots
let iavdd_ota_ua = $iavdd_ota_ua
let iavdd_cmfb_ua = $iavdd_cmfb_ua
let outcm_int_mv = $outcm_int_mv
let auxcm_int_mv = $auxcm_int_mv
let pm_int_deg = $pm_int_deg
let ugf_int_mhz = $ugf_int_mhz
let cm_pm_int_deg = $cm_pm_int_deg
let cm_ugf_int_mhz = $cm_ugf_int_mhz
let gain_int_db = $gain_int_db
let outcm_hold_mv = $outcm_hold_mv
let auxcm_hold_mv = $auxcm_hold_mv
let pm_hold_deg = $pm_hold_deg
let ugf_hold_mhz = $ugf_hold_mhz
let cm_pm_hold_deg = $cm_pm_hold_deg
let cm_ugf_hold_mhz = $cm_ugf_hold_mhz
let gain_hold_db = $gain_hold_db
let outcm_az_mv = $outcm_az_mv
let auxcm_az_mv = $auxcm_az_mv
let pm_az_deg = $pm_az_deg
let ugf_az_mhz = $ugf_az_mhz
let cm_pm_az_deg = $cm_pm_az_deg
let cm_ugf_az_mhz = $cm_ugf_az_mhz
let outcm_first_mv = $outcm_first_mv
let auxcm_first_mv = $auxcm_first_mv
let pm_first_deg = $pm_first_deg
let ugf_first_mhz = $ugf_first_mhz
let cm_pm_first_deg = $cm_pm_first_deg
let cm_ugf_first_mhz = $cm_ugf_first_mhz

* worst cases
let dc_gain_db = min(gain_int_db, gain_hold_db)
let pm_deg = min(min(pm_int_deg, pm_hold_deg), min(pm_az_deg, pm_first_deg))
let cm_pm_deg = min(min(cm_pm_int_deg, cm_pm_hold_deg), min(cm_pm_az_deg, cm_pm_first_deg))
let iavdd_ua = iavdd_ota_ua+iavdd_cmfb_ua

* figures
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "iavdd_ua = $&iavdd_ua"
echo "iavdd_ota_ua = $&iavdd_ota_ua"
echo "iavdd_cmfb_ua = $&iavdd_cmfb_ua"
echo "gain_int_db = $&gain_int_db"
echo "gain_hold_db = $&gain_hold_db"
echo "pm_int_deg = $&pm_int_deg"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "pm_hold_deg = $&pm_hold_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "pm_az_deg = $&pm_az_deg"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "pm_first_deg = $&pm_first_deg"
echo "ugf_first_mhz = $&ugf_first_mhz"
echo "cm_pm_int_deg = $&cm_pm_int_deg"
echo "cm_ugf_int_mhz = $&cm_ugf_int_mhz"
echo "cm_pm_hold_deg = $&cm_pm_hold_deg"
echo "cm_ugf_hold_mhz = $&cm_ugf_hold_mhz"
echo "cm_pm_az_deg = $&cm_pm_az_deg"
echo "cm_ugf_az_mhz = $&cm_ugf_az_mhz"
echo "cm_pm_first_deg = $&cm_pm_first_deg"
echo "cm_ugf_first_mhz = $&cm_ugf_first_mhz"
echo "outcm_int_mv = $&outcm_int_mv"
echo "auxcm_int_mv = $&auxcm_int_mv"
echo "outcm_hold_mv = $&outcm_hold_mv"
echo "auxcm_hold_mv = $&auxcm_hold_mv"
echo "outcm_az_mv = $&outcm_az_mv"
echo "auxcm_az_mv = $&auxcm_az_mv"
echo "outcm_first_mv = $&outcm_first_mv"
echo "auxcm_first_mv = $&auxcm_first_mv"
.endc
.end
