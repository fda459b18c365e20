ota_loop OTA and CMFB loop gain of the integrator core, broken at its output ports

* The drawn core's deck is made from this one by tools/core_deck.py, which leaves
* out the lines between *> NAME and *< NAME and takes in the *core: lines.

* solve the whole deck with KLU
* At ff 105 C with AVDD at 1.08 V, Sparse 1.3 gave no figure within the bench's
* 30 minutes once each operating point had fallen back to a transient one; KLU,
* which orders the matrix by AMD, finished both such crossings and gave the same
* figures as Sparse at tt, ss_cold and ff_hot. The drawn core's deck keeps
* Sparse, since with KLU its autozero operating point failed at tt ("timestep
* too small" in the transient operating point).
*> solver
.option klu
*< solver

* Newton's method keeps ngspice's default of 100 iterations before gmin stepping.
* With 1000, each operating point of the whole loop that gmin stepping solved in
* the end first spent its 1000 failing iterations, about half of the deck's time,
* and with the default the figures came out the same at tt, ss_cold and ff_hot
* (2026-12-27). The drawn core's deck, solved by Sparse, keeps 1000: with 100 its
* stepping failed more often at ss_cold and fell back to transients.
*core: .option itl1=1000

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

*> bias
* bias cell
xbias pd vcmi ibp_ota ibn_ota ibp_cmfb avddbias 0 bias
*< bias
*core: * bias currents and VCMI at the bias cell's levels
*core: .include $ROOT/benches/core_bias.inc

* integrator core
xint vinp vinm vrefp vrefm vcm vcmi s_smp s_rv s_cm s_sh s_is s_ix s_sz s_ov s_oo s_az s_as s_ac park
+ ibp_ota ibn_ota ibp_cmfb outp outm fbp fbm avdd 0 integrator

* comparator filter and comparator as the load on the joined outputs, held in reset
xfilt fbp fbm filtp filtm 0 cmpfilter
*> comparator
xcmp filtm filtp 0 dec decb avdd 0 dvdd 0 comparator
*< comparator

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

* starting guesses for the operating point
* From zero, Newton's method ends in nan at every corner, and at ss_cold gmin and
* source stepping stall as well. So each configuration is first settled by a
* transient operating point, and its bias, OTA and CMFB levels come back as these
* nodesets. Newton's method then starts from them in the op and in every ac, and
* releases them before it converges, so they do not move the answer. A node that
* the netlist lacks stops the bench.
.param guess1=0 guess2=0 guess3=0 guess4=0 guess5=0 guess6=0 guess7=0 guess8=0
.param guess9=0 guess10=0 guess11=0 guess12=0 guess13=0 guess14=0 guess15=0 guess16=0
.param guess17=0 guess18=0 guess19=0 guess20=0 guess21=0 guess22=0 guess23=0 guess24=0
.param guess25=0 guess26=0 guess27=0 guess28=0 guess29=0 guess30=0 guess31=0 guess32=0
.param guess33=0 guess34=0 guess35=0 guess36=0 guess37=0 guess38=0 guess39=0 guess40=0
.param guess41=0 guess42=0 guess43=0 guess44=0 guess45=0 guess46=0 guess47=0 guess48=0
.param guess49=0 guess50=0 guess51=0 guess52=0 guess53=0 guess54=0 guess55=0 guess56=0
.param guess57=0
.nodeset v(ibn_ota)={guess1} v(ibp_cmfb)={guess2} v(ibp_ota)={guess3} v(vcmi)={guess4}
.nodeset v(fbm)={guess5} v(fbp)={guess6} v(outm)={guess7} v(outp)={guess8}
.nodeset v(xint.gam)={guess9} v(xint.gap)={guess10} v(xint.sm)={guess11} v(xint.sp)={guess12}
.nodeset v(xint.vcmfb)={guess13} v(xint.xcmfb.biasn)={guess14} v(xint.xcmfb.mirror)={guess15} v(xint.xcmfb.sense)={guess16}
.nodeset v(xint.xcmfb.tail)={guess17} v(xint.xota.absent)={guess18} v(xint.xota.auxtail)={guess19} v(xint.xota.cascn)={guess20}
.nodeset v(xint.xota.cascp)={guess21} v(xint.xota.foldm)={guess22} v(xint.xota.foldp)={guess23} v(xint.xota.present)={guess24}
.nodeset v(xint.xota.refn)={guess25} v(xint.xota.refp)={guess26} v(xint.xota.secondsource)={guess27} v(xint.xota.stagem)={guess28}
.nodeset v(xint.xota.stagep)={guess29} v(xint.xota.tail)={guess30} v(xint.xota.topm)={guess31} v(xint.xota.topp)={guess32}
.nodeset v(xint.xota.zerom)={guess33} v(xint.xota.zerop)={guess34}
*> bias
.nodeset v(xbias.dr)={guess35} v(xbias.e)={guess36} v(xbias.gc)={guess37} v(xbias.gn)={guess38}
.nodeset v(xbias.gnc)={guess39} v(xbias.gp)={guess40} v(xbias.pdb)={guess41} v(xbias.s)={guess42}
.nodeset v(xbias.sm)={guess43} v(xbias.vg)={guess44} v(xbias.vref)={guess45} v(xbias.xa)={guess46}
.nodeset v(xbias.xb)={guess47} v(xbias.xd)={guess48} v(xbias.xfd)={guess49} v(xbias.xo1)={guess50}
.nodeset v(xbias.xo2)={guess51} v(xbias.xo3)={guess52} v(xbias.xp)={guess53} v(xbias.xs)={guess54}
.nodeset v(xbias.xsf)={guess55} v(xbias.yp)={guess56} v(xbias.zp)={guess57}
*< bias

*> comparator
* comparator in reset, with its NAND latch set one way
* The latch is bistable and the tail node is held by leakage alone, so both are
* given a level, or Newton can stop on the latch's metastable point.
.nodeset v(dec)={dvdd} v(decb)=0 v(xcmp.z1)={dvdd} v(xcmp.z2)={dvdd} v(xcmp.y1)=0 v(xcmp.y2)=0
.nodeset v(xcmp.x1)={vdd} v(xcmp.x2)={vdd} v(xcmp.a1)={vdd} v(xcmp.a2)={vdd} v(xcmp.t)={vcmlevel}
.nodeset v(xcmp.xu1.net1)={dvdd/2} v(xcmp.xu2.net1)=0
*< comparator

.control
set num_threads=1
set worst_pm = 180
set worst_cm_pm = 180
set worst_gain = 200

* loops to break: the model's deck keeps the differential one alone
set modes = ( differential common )

* nodes whose settled levels are handed to the Newton solve
set guessed = ( ibn_ota ibp_cmfb ibp_ota vcmi fbm fbp outm outp )
set guessed = ( $guessed xint.gam xint.gap xint.sm xint.sp xint.vcmfb xint.xcmfb.biasn xint.xcmfb.mirror xint.xcmfb.sense )
set guessed = ( $guessed xint.xcmfb.tail xint.xota.absent xint.xota.auxtail xint.xota.cascn xint.xota.cascp xint.xota.foldm xint.xota.foldp xint.xota.present )
set guessed = ( $guessed xint.xota.refn xint.xota.refp xint.xota.secondsource xint.xota.stagem xint.xota.stagep xint.xota.tail xint.xota.topm xint.xota.topp )
set guessed = ( $guessed xint.xota.zerom xint.xota.zerop )
*> bias
set guessed = ( $guessed xbias.dr xbias.e xbias.gc xbias.gn xbias.gnc xbias.gp xbias.pdb xbias.s )
set guessed = ( $guessed xbias.sm xbias.vg xbias.vref xbias.xa xbias.xb xbias.xd xbias.xfd xbias.xo1 )
set guessed = ( $guessed xbias.xo2 xbias.xo3 xbias.xp xbias.xs xbias.xsf xbias.yp xbias.zp )
*< bias

* bias levels
* The whole deck runs once, from the bias cell. The deck of the drawn core alone
* runs 15 % below and above the bias cell's level, for the mismatch of its mirrors
* and the spread between the corners.
set levels = ( cell )
set suffix = ""
*core: set levels = ( low high )
foreach level $levels
*core:   strcmp high $level high
*core:   if $high = 0
*core:     alterparam scale = 1.15
*core:   else
*core:     alterparam scale = 0.85
*core:   end
*core:   reset
*core:   set suffix = "_$level"

  foreach config integrate hold autozero first
    foreach pass settle solve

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

      * settle by a transient operating point, then solve from the settled levels
      * Newton's method from the nodesets failed once in autozero on the extracted core at
      * ff 105 C with 1.08 V, so the transient stays behind gmin and source stepping there.
      * The settling transient steps by 50 ns, not 10 ns, since the Newton solve from its
      * levels needs no more (design notes, "Sign-off CI over its two hours").
      strcmp settling $pass settle
      if $settling = 0
        optran 0 0 0 50n 20u 0
      else
        optran 1 1 1 10n 20u 0
      end
      set beforeop = $curplot
      op

      * check the operating point, whose plot is left empty when it fails
      let found = 0
      let found = length(v(outp))
      strcmp noop $curplot $beforeop
      if ($noop = 0) | (found = 0)
        echo "ERROR: no operating point in $config"
        quit 1
      end

      * hand the settled levels to the nodesets and load them
      if $settling = 0
        let index = 0
        foreach node $guessed
          let index = index + 1
          let seen = 0
          let seen = length(v($node))
          if seen = 0
            echo "ERROR: no node $node to hand to the nodesets"
            quit 1
          end
          let level = v($node)
          alterparam guess$&index = $&level
        end
        reset
      end
    end

    let iavdd = -i(vavdd)*1e6
    let iavddbias = -i(vavddbias)*1e6
    let outcm = 1000*(v(outp)+v(outm))/2
    let sumcm = 1000*(v(xint.sp)+v(xint.sm))/2
    echo "iavdd_core_ua_$config$suffix = $&iavdd"
    echo "iavdd_bias_ua_$config$suffix = $&iavddbias"
    echo "outcm_mv_$config$suffix = $&outcm"
    if abs(outcm-600) > 60
      echo "ERROR: output common mode more than 60 mV from VCM in $config"
      quit 1
    end
    if abs(sumcm-200) > 30
      echo "ERROR: summing nodes more than 30 mV from VCMI in $config"
      quit 1
    end

    * Middlebrook's voltage and current loop gains give the return ratio
    * T = (Tv Ti - 1)/(Tv + Ti + 2) with no assumption on either side's loading.
    * Each mode injects a voltage, then a current, at both output ports, in
    * opposite phases for the differential loop and in phase for the common one.
    foreach mode $modes
      strcmp differs $mode differential
      if $differs = 0
        set phase = 180
      else
        set phase = 0
      end
      alter @vprobep[acmag] = 1
      alter @vprobem[acmag] = 1
      alter @vprobem[acphase] = $phase
      ac dec 20 100 2g
      set vplot = $curplot
      alter @vprobep[acmag] = 0
      alter @vprobem[acmag] = 0
      alter @vprobem[acphase] = 0
      alter @iinjectp[acmag] = 1
      alter @iinjectm[acmag] = 1
      alter @iinjectm[acphase] = $phase
      ac dec 20 100 2g
      set iplot = $curplot
      alter @iinjectp[acmag] = 0
      alter @iinjectm[acmag] = 0
      alter @iinjectm[acphase] = 0
      if $differs = 0
        let vx = ({$vplot}.v(outp)-{$vplot}.v(outm))/2
        let ix = ({$iplot}.i(vprobep)-{$iplot}.i(vprobem))/2
      else
        let vx = ({$vplot}.v(outp)+{$vplot}.v(outm))/2
        let ix = ({$iplot}.i(vprobep)+{$iplot}.i(vprobem))/2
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
        echo "pm_deg_$config$suffix = $&pm"
        echo "ugf_mhz_$config$suffix = $&ugf"
        let worst = min($worst_pm, pm)
        set worst_pm = $&worst
      else
        echo "cm_pm_deg_$config$suffix = $&pm"
        echo "cm_ugf_mhz_$config$suffix = $&ugf"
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
      echo "gain_db_$config$suffix = $&gaindb"
      let worst = min($worst_gain, gaindb)
      set worst_gain = $&worst
      alter @vstimulusp[acmag] = 0
      alter @vstimulusm[acmag] = 0
      alter @vstimulusm[acphase] = 0
    end
    destroy all
  end
end

* worst of the configurations
echo "dc_gain_db = $worst_gain"
foreach mode $modes
  strcmp differs $mode differential
  if $differs = 0
    echo "pm_deg = $worst_pm"
  else
    echo "cm_pm_deg = $worst_cm_pm"
  end
end
.endc
.end
