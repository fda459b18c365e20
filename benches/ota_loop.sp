ota_loop OTA and CMFB loop gain of the integrator core, broken at its output ports

* The operating point needs more Newton iterations than the default allows,
* or ngspice falls back to a transient op that has not settled.
.option itl1=1000

* At ss_cold Newton's method and its stepping fail on the core with the real bias
* cell, so the operating point may come from a transient of 50 us, long enough to
* settle every hold resistor below. The checks after each op hold it.
.option optran=0 0 0 10n 50u 0

.param vcmlevel=0.6 vcmilevel=0.2 vrefhalf=0.26

* supplies, one for the core and one for the bias so that both currents can be read
vavdd avdd 0 {vdd}
vavddbias avddbias 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd 0 0

* board levels through a real source impedance
vvcm vcmsource 0 {vcmlevel}
rvcm vcmsource vcm 50
vvrefp vrefpsource 0 {vcmlevel+vrefhalf}
rvrefp vrefpsource vrefp 50
vvrefm vrefmsource 0 {vcmlevel-vrefhalf}
rvrefm vrefmsource vrefm 50
vvinp vinpsource 0 {vcmlevel}
rvinp vinpsource vinp 50
vvinm vinmsource 0 {vcmlevel}
rvinm vinmsource vinm 50

* bias cell and integrator core
xbias pd vcmi ibp_ota ibn_ota ibp_cmfb avddbias 0 bias
xint vinp vinm vrefp vrefm vcm vcmi s_smp s_rv s_cm s_sh s_is s_ix s_sz s_ov s_oo s_az s_as s_ac park
+ ibp_ota ibn_ota ibp_cmfb outp outm fbp fbm avdd 0 integrator

* comparator filter and comparator as the load on the joined outputs, held in reset
xfilt fbp fbm filtp filtm 0 cmpfilter
xcmp filtm filtp 0 dec decb avdd 0 dvdd 0 comparator

* phase enables at DVDD or ground, set for each configuration from the control section
es_smp s_smp 0 dvdd 0 0
es_rv s_rv 0 dvdd 0 0
es_cm s_cm 0 dvdd 0 0
es_sh s_sh 0 dvdd 0 0
es_is s_is 0 dvdd 0 0
es_ix s_ix 0 dvdd 0 0
es_sz s_sz 0 dvdd 0 0
es_ov s_ov 0 dvdd 0 0
es_oo s_oo 0 dvdd 0 0
es_az s_az 0 dvdd 0 0
es_as s_as 0 dvdd 0 0
es_ac s_ac 0 dvdd 0 0
vpark park 0 0

* loop break between the OTA outputs and the feedback side of the core
vprobep fbp outp dc 0 ac 0
vprobem fbm outm dc 0 ac 0
iinjectp 0 outp dc 0 ac 0
iinjectm 0 outm dc 0 ac 0

* DC levels of the floating plates
* Between autozeros the summing nodes, the storage and the capacitor plates
* have no DC path, and switch leakage would carry them off in an operating
* point. These resistors stand for the last autozero, with poles below 40 kHz,
* far under the crossovers. 10 Mohm across each CINT gives the differential
* output a DC level. CS is held through 10 kohm while it drives the auxiliary
* gate, where it is an AC ground in the circuit too.
rholdsump xint.sp stimulusp 100k
rholdsumm xint.sm stimulusm 100k
rholdintp xint.om xint.sp 10meg
rholdintm xint.op xint.sm 10meg
rholdstorep xint.csp vcm 10k
rholdstorem xint.csm vcm 10k
rholdcap xint.cap vcm 1meg
rholdcam xint.cam vcm 1meg
rholdn1 xint.n1 vrefp 1meg
rholdn3 xint.n3 vrefm 1meg
rholdn2 xint.n2 vcm 1meg
rholdn4 xint.n4 vcm 1meg
rholdr2 xint.r2 vcmi 1meg
rholdr4 xint.r4 vcmi 1meg

* charge of each boost capacitor
* An on bootstrapped switch has no DC state, because its boost capacitor floats
* between its charge and boost phases. Each capacitor is tied through 10 Mohm to
* the AVDD that it holds when charged, which leaves an off switch untouched.
vboot_sref_p boot_sref_p xint.xsref_p.bottom {vdd}
rboot_sref_p boot_sref_p xint.xsref_p.top 10meg
vboot_ssh_p boot_ssh_p xint.xssh_p.bottom {vdd}
rboot_ssh_p boot_ssh_p xint.xssh_p.top 10meg
vboot_sin_p boot_sin_p xint.xsin_p.bottom {vdd}
rboot_sin_p boot_sin_p xint.xsin_p.top 10meg
vboot_scm_p boot_scm_p xint.xscm_p.bottom {vdd}
rboot_scm_p boot_scm_p xint.xscm_p.top 10meg
vboot_soo_p boot_soo_p xint.xsoo_p.bottom {vdd}
rboot_soo_p boot_soo_p xint.xsoo_p.top 10meg
vboot_sov_p boot_sov_p xint.xsov_p.bottom {vdd}
rboot_sov_p boot_sov_p xint.xsov_p.top 10meg
vboot_soa_p boot_soa_p xint.xsoa_p.bottom {vdd}
rboot_soa_p boot_soa_p xint.xsoa_p.top 10meg
vboot_saa_p boot_saa_p xint.xsaa_p.bottom {vdd}
rboot_saa_p boot_saa_p xint.xsaa_p.top 10meg
vboot_sas_p boot_sas_p xint.xsas_p.bottom {vdd}
rboot_sas_p boot_sas_p xint.xsas_p.top 10meg
vboot_sac_p boot_sac_p xint.xsac_p.bottom {vdd}
rboot_sac_p boot_sac_p xint.xsac_p.top 10meg
vboot_sref_m boot_sref_m xint.xsref_m.bottom {vdd}
rboot_sref_m boot_sref_m xint.xsref_m.top 10meg
vboot_ssh_m boot_ssh_m xint.xssh_m.bottom {vdd}
rboot_ssh_m boot_ssh_m xint.xssh_m.top 10meg
vboot_sin_m boot_sin_m xint.xsin_m.bottom {vdd}
rboot_sin_m boot_sin_m xint.xsin_m.top 10meg
vboot_scm_m boot_scm_m xint.xscm_m.bottom {vdd}
rboot_scm_m boot_scm_m xint.xscm_m.top 10meg
vboot_soo_m boot_soo_m xint.xsoo_m.bottom {vdd}
rboot_soo_m boot_soo_m xint.xsoo_m.top 10meg
vboot_sov_m boot_sov_m xint.xsov_m.bottom {vdd}
rboot_sov_m boot_sov_m xint.xsov_m.top 10meg
vboot_soa_m boot_soa_m xint.xsoa_m.bottom {vdd}
rboot_soa_m boot_soa_m xint.xsoa_m.top 10meg
vboot_saa_m boot_saa_m xint.xsaa_m.bottom {vdd}
rboot_saa_m boot_saa_m xint.xsaa_m.top 10meg
vboot_sas_m boot_sas_m xint.xsas_m.bottom {vdd}
rboot_sas_m boot_sas_m xint.xsas_m.top 10meg
vboot_sac_m boot_sac_m xint.xsac_m.bottom {vdd}
rboot_sac_m boot_sac_m xint.xsac_m.top 10meg

* gain stimulus in series with the summing-node hold resistors
* The OTA gain is read in its own run, with the probes at zero, because a
* voltage injection lifts the load off the output when the loop gain is high.
vstimulusp stimulusp vcmi dc 0 ac 0
vstimulusm stimulusm vcmi dc 0 ac 0

.control
set num_threads=1
set worst_pm = 180
set worst_cm_pm = 180
set worst_gain = 200

foreach config integrate hold autozero first

  * set the enables of the configuration
  foreach enable s_smp s_rv s_cm s_sh s_is s_ix s_sz s_ov s_oo s_az s_as s_ac
    alter @e{$enable}[gain] = 0
  end
  alter @rholdstorep[resistance] = 10e3
  alter @rholdstorem[resistance] = 10e3
  strcmp differs $config integrate
  if $differs = 0
    set enables = ( s_cm s_is s_oo s_as )
  end
  strcmp differs $config hold
  if $differs = 0
    set enables = ( s_cm s_rv s_oo s_as )
  end
  strcmp differs $config autozero
  if $differs = 0
    set enables = ( s_smp s_rv s_sz s_ov s_az )
    alter @rholdstorep[resistance] = 1e9
    alter @rholdstorem[resistance] = 1e9
  end
  strcmp differs $config first
  if $differs = 0
    set enables = ( s_smp s_rv s_sz s_ov s_az s_ac )
    alter @rholdstorep[resistance] = 1e9
    alter @rholdstorem[resistance] = 1e9
  end
  foreach enable $enables
    alter @e{$enable}[gain] = 1
  end

  * check the operating point, which leaves no new plot when it fails
  set beforeop = $curplot
  op
  strcmp noop $curplot $beforeop
  if $noop = 0
    echo "ERROR: no operating point in $config"
    quit 1
  end
  let iavdd = -i(vavdd)*1e6
  let iavddbias = -i(vavddbias)*1e6
  let outcm = 1000*(v(outp)+v(outm))/2
  let sumcm = 1000*(v(xint.sp)+v(xint.sm))/2
  echo "iavdd_core_ua_$config = $&iavdd"
  echo "iavdd_bias_ua_$config = $&iavddbias"
  echo "outcm_mv_$config = $&outcm"
  if abs(outcm-600) > 60
    echo "ERROR: output common mode more than 60 mV from VCM in $config"
    quit 1
  end
  if abs(sumcm-200) > 30
    echo "ERROR: summing nodes more than 30 mV from VCMI in $config"
    quit 1
  end

  * inject voltage and current, differential and common mode
  alter @vprobep[acmag] = 1
  alter @vprobem[acmag] = 1
  alter @vprobem[acphase] = 180
  ac dec 20 100 2g
  set vdiff = $curplot
  alter @vprobem[acphase] = 0
  ac dec 20 100 2g
  set vcommon = $curplot
  alter @vprobep[acmag] = 0
  alter @vprobem[acmag] = 0
  alter @iinjectp[acmag] = 1
  alter @iinjectm[acmag] = 1
  alter @iinjectm[acphase] = 180
  ac dec 20 100 2g
  set idiff = $curplot
  alter @iinjectm[acphase] = 0
  ac dec 20 100 2g
  set icommon = $curplot
  alter @iinjectp[acmag] = 0
  alter @iinjectm[acmag] = 0

  * Middlebrook's voltage and current loop gains give the return ratio
  * T = (Tv Ti - 1)/(Tv + Ti + 2) with no assumption on either side's loading.
  foreach mode differential common
    strcmp differs $mode differential
    if $differs = 0
      let vx = ({$vdiff}.v(outp)-{$vdiff}.v(outm))/2
      let ix = ({$idiff}.i(vprobep)-{$idiff}.i(vprobem))/2
    else
      let vx = ({$vcommon}.v(outp)+{$vcommon}.v(outm))/2
      let ix = ({$icommon}.i(vprobep)+{$icommon}.i(vprobem))/2
    end
    let tv = -vx/(vx+1)
    let ti = -(1+ix)/ix
    let ret = (tv*ti-1)/(tv+ti+2)
    let retdb = db(ret)
    let retphase = 180/pi*cph(ret)
    let cross_hz = -1
    let cross_phase = 1000
    meas ac cross_hz when retdb=0 cross=last
    meas ac cross_phase find retphase at=$&cross_hz
    if (cross_hz < 0) | (cross_phase > 999) | (mag(ret[0]) < 10)
      echo "ERROR: no $mode crossover in $config"
      quit 1
    end
    let pm = 180+cross_phase
    let ugf = cross_hz/1e6
    if (pm < 0) | (pm > 180)
      echo "ERROR: $mode phase out of range in $config"
      quit 1
    end
    if $differs = 0
      echo "pm_deg_$config = $&pm"
      echo "ugf_mhz_$config = $&ugf"
      let worst = min($worst_pm, pm)
      set worst_pm = $&worst
    else
      echo "cm_pm_deg_$config = $&pm"
      echo "cm_ugf_mhz_$config = $&ugf"
      let worst = min($worst_cm_pm, pm)
      set worst_cm_pm = $&worst
    end
  end

  * read the OTA gain at 10 Hz in the integrator's own loop
  strcmp differs $config autozero
  strcmp differsfirst $config first
  if ($differs <> 0) & ($differsfirst <> 0)
    alter @vstimulusp[acmag] = 1
    alter @vstimulusm[acmag] = 1
    alter @vstimulusm[acphase] = 180
    ac dec 10 10 100
    let gain = (v(outp)-v(outm))/(v(xint.sp)-v(xint.sm))
    if real(gain[0]) < 1
      echo "ERROR: OTA gain lost or inverted in $config"
      quit 1
    end
    let gaindb = db(gain[0])
    echo "gain_db_$config = $&gaindb"
    let worst = min($worst_gain, gaindb)
    set worst_gain = $&worst
    alter @vstimulusp[acmag] = 0
    alter @vstimulusm[acmag] = 0
    alter @vstimulusm[acphase] = 0
  end
  destroy all
end

* worst of the configurations
echo "dc_gain_db = $worst_gain"
echo "pm_deg = $worst_pm"
echo "cm_pm_deg = $worst_cm_pm"
.endc
.end
