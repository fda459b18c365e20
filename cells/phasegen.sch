v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=EN_RST_H}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=EN_SHR_L}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=EN_SMP}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=EN_AZ}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=EN_AZ_H}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=EN_AZ4}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=EN_INT}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=EN_FIX}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=EN_CMP_L}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=EN_WAKE}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=EN_PARK}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=DEC}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=DECB}
C {opin.sym} -600 -120 0 0 {name=p15 lab=S_SMP}
C {opin.sym} -600 -100 0 0 {name=p16 lab=S_RV}
C {opin.sym} -600 -80 0 0 {name=p17 lab=S_CM}
C {opin.sym} -600 -60 0 0 {name=p18 lab=S_SH}
C {opin.sym} -600 -40 0 0 {name=p19 lab=S_IS}
C {opin.sym} -600 -20 0 0 {name=p20 lab=S_IX}
C {opin.sym} -600 0 0 0 {name=p21 lab=S_SZ}
C {opin.sym} -600 20 0 0 {name=p22 lab=S_OV}
C {opin.sym} -600 40 0 0 {name=p23 lab=S_OO}
C {opin.sym} -600 60 0 0 {name=p24 lab=S_AZ}
C {opin.sym} -600 80 0 0 {name=p25 lab=S_AS}
C {opin.sym} -600 100 0 0 {name=p26 lab=S_AC}
C {opin.sym} -600 120 0 0 {name=p27 lab=PARK}
C {opin.sym} -600 140 0 0 {name=p28 lab=CMP}
C {iopin.sym} -600 160 0 0 {name=p29 lab=DVDD}
C {iopin.sym} -600 180 0 0 {name=p30 lab=DVSS}
T {raw phases, gated by the clock half they belong to} -100 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -400 0 0 {name=xclkb VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -40 -400 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} 40 -400 2 0 {name=l32 lab=clkb}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 -300 0 0 {name=xrst VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 -320 0 0 {name=l33 lab=EN_RST_H}
C {lab_pin.sym} -60 -280 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 60 -300 2 0 {name=l35 lab=rst}
T {EN_RST_H moves only while CLK is low} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 -200 0 0 {name=xshr VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 -220 0 0 {name=l36 lab=EN_SHR_L}
C {lab_pin.sym} -60 -180 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 60 -200 2 0 {name=l38 lab=shr}
T {EN_SHR_L moves only while CLK is high} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 -100 0 0 {name=xazh VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 -120 0 0 {name=l39 lab=EN_AZ_H}
C {lab_pin.sym} -60 -80 0 0 {name=l40 lab=CLK}
C {lab_pin.sym} 60 -100 2 0 {name=l41 lab=azh}
T {EN_AZ_H moves only while CLK is low} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 0 0 0 {name=xaz VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l42 lab=EN_AZ}
C {lab_pin.sym} -60 20 0 0 {name=l43 lab=azh}
C {lab_pin.sym} 60 0 2 0 {name=l44 lab=az}
T {autozero ends at the falling edge of clock 4} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or4_1.sym} 0 150 0 0 {name=xrv VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 90 0 0 {name=l45 lab=EN_SMP}
C {lab_pin.sym} -60 130 0 0 {name=l46 lab=rst}
C {lab_pin.sym} -60 170 0 0 {name=l47 lab=shr}
C {lab_pin.sym} -60 210 0 0 {name=l48 lab=EN_PARK}
C {lab_pin.sym} 60 150 2 0 {name=l49 lab=rv}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 300 0 0 {name=xcm VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 280 0 0 {name=l50 lab=rst}
C {lab_pin.sym} -60 320 0 0 {name=l51 lab=EN_INT}
C {lab_pin.sym} 60 300 2 0 {name=l52 lab=cm}
T {reset follows integration with no gap} 70 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 400 0 0 {name=xfixdec VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 380 0 0 {name=l53 lab=EN_FIX}
C {lab_pin.sym} -60 420 0 0 {name=l54 lab=DECB}
C {lab_pin.sym} 60 400 2 0 {name=l55 lab=fixdec}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 500 0 0 {name=xis VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 480 0 0 {name=l56 lab=EN_INT}
C {lab_pin.sym} -60 520 0 0 {name=l57 lab=fixdec}
C {lab_pin.sym} 60 500 2 0 {name=l58 lab=is}
T {DEC settles 40 ns before integration} 70 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=xfixb VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l59 lab=EN_FIX}
C {lab_pin.sym} 40 600 2 0 {name=l60 lab=fixb}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 0 700 0 0 {name=xix VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 660 0 0 {name=l61 lab=EN_INT}
C {lab_pin.sym} -60 700 0 0 {name=l62 lab=fixb}
C {lab_pin.sym} -60 740 0 0 {name=l63 lab=DEC}
C {lab_pin.sym} 60 700 2 0 {name=l64 lab=ix}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 850 0 0 {name=xac1 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 830 0 0 {name=l65 lab=EN_AZ4}
C {lab_pin.sym} -60 870 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 60 850 2 0 {name=l67 lab=ac1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 950 0 0 {name=xac2 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 930 0 0 {name=l68 lab=EN_WAKE}
C {lab_pin.sym} -60 970 0 0 {name=l69 lab=az}
C {lab_pin.sym} 60 950 2 0 {name=l70 lab=ac2}
T {CA and CS stay joined through the first autozero} 70 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1050 0 0 {name=xac VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 1030 0 0 {name=l71 lab=ac1}
C {lab_pin.sym} -60 1070 0 0 {name=l72 lab=ac2}
C {lab_pin.sym} 60 1050 2 0 {name=l73 lab=ac}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 1150 0 0 {name=xcmp VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} -60 1130 0 0 {name=l74 lab=EN_CMP_L}
C {lab_pin.sym} -60 1170 0 0 {name=l75 lab=clkb}
C {lab_pin.sym} 60 1150 2 0 {name=l76 lab=CMP}
T {strobe at the falling edge, half a clock after integration} 70 1140 0 0 0.2 0.2 {}
T {delays of about 2.3 ns at tt: inv_1 into 0.34 pF, twice} 500 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -400 0 0 {name=xdsmp_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 -400 0 0 {name=l77 lab=EN_SMP}
C {lab_pin.sym} 640 -400 2 0 {name=l78 lab=dsmp_m}
C {sg13g2_pr/cap_cmim.sym} 680 -370 0 0 {name=cdsmp_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l79 lab=dsmp_m}
C {lab_pin.sym} 680 -340 0 0 {name=l80 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -400 0 0 {name=xdsmp_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 -400 0 0 {name=l81 lab=dsmp_m}
C {lab_pin.sym} 840 -400 2 0 {name=l82 lab=smp_d}
C {sg13g2_pr/cap_cmim.sym} 880 -370 0 0 {name=cdsmp_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l83 lab=smp_d}
C {lab_pin.sym} 880 -340 0 0 {name=l84 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -250 0 0 {name=xdrv_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 -250 0 0 {name=l85 lab=rv}
C {lab_pin.sym} 640 -250 2 0 {name=l86 lab=drv_m}
C {sg13g2_pr/cap_cmim.sym} 680 -220 0 0 {name=cdrv_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -250 0 0 {name=l87 lab=drv_m}
C {lab_pin.sym} 680 -190 0 0 {name=l88 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -250 0 0 {name=xdrv_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 -250 0 0 {name=l89 lab=drv_m}
C {lab_pin.sym} 840 -250 2 0 {name=l90 lab=rv_d}
C {sg13g2_pr/cap_cmim.sym} 880 -220 0 0 {name=cdrv_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l91 lab=rv_d}
C {lab_pin.sym} 880 -190 0 0 {name=l92 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -100 0 0 {name=xdcm_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 -100 0 0 {name=l93 lab=cm}
C {lab_pin.sym} 640 -100 2 0 {name=l94 lab=dcm_m}
C {sg13g2_pr/cap_cmim.sym} 680 -70 0 0 {name=cdcm_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l95 lab=dcm_m}
C {lab_pin.sym} 680 -40 0 0 {name=l96 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -100 0 0 {name=xdcm_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 -100 0 0 {name=l97 lab=dcm_m}
C {lab_pin.sym} 840 -100 2 0 {name=l98 lab=cm_d}
C {sg13g2_pr/cap_cmim.sym} 880 -70 0 0 {name=cdcm_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l99 lab=cm_d}
C {lab_pin.sym} 880 -40 0 0 {name=l100 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 50 0 0 {name=xdsh_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 50 0 0 {name=l101 lab=shr}
C {lab_pin.sym} 640 50 2 0 {name=l102 lab=dsh_m}
C {sg13g2_pr/cap_cmim.sym} 680 80 0 0 {name=cdsh_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 50 0 0 {name=l103 lab=dsh_m}
C {lab_pin.sym} 680 110 0 0 {name=l104 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 50 0 0 {name=xdsh_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 50 0 0 {name=l105 lab=dsh_m}
C {lab_pin.sym} 840 50 2 0 {name=l106 lab=shr_d}
C {sg13g2_pr/cap_cmim.sym} 880 80 0 0 {name=cdsh_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 50 0 0 {name=l107 lab=shr_d}
C {lab_pin.sym} 880 110 0 0 {name=l108 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 200 0 0 {name=xdis_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 200 0 0 {name=l109 lab=is}
C {lab_pin.sym} 640 200 2 0 {name=l110 lab=dis_m}
C {sg13g2_pr/cap_cmim.sym} 680 230 0 0 {name=cdis_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l111 lab=dis_m}
C {lab_pin.sym} 680 260 0 0 {name=l112 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 200 0 0 {name=xdis_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 200 0 0 {name=l113 lab=dis_m}
C {lab_pin.sym} 840 200 2 0 {name=l114 lab=is_d}
C {sg13g2_pr/cap_cmim.sym} 880 230 0 0 {name=cdis_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l115 lab=is_d}
C {lab_pin.sym} 880 260 0 0 {name=l116 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 350 0 0 {name=xdix_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 350 0 0 {name=l117 lab=ix}
C {lab_pin.sym} 640 350 2 0 {name=l118 lab=dix_m}
C {sg13g2_pr/cap_cmim.sym} 680 380 0 0 {name=cdix_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 350 0 0 {name=l119 lab=dix_m}
C {lab_pin.sym} 680 410 0 0 {name=l120 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 350 0 0 {name=xdix_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 350 0 0 {name=l121 lab=dix_m}
C {lab_pin.sym} 840 350 2 0 {name=l122 lab=ix_d}
C {sg13g2_pr/cap_cmim.sym} 880 380 0 0 {name=cdix_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 350 0 0 {name=l123 lab=ix_d}
C {lab_pin.sym} 880 410 0 0 {name=l124 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 500 0 0 {name=xdac_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 500 0 0 {name=l125 lab=ac}
C {lab_pin.sym} 640 500 2 0 {name=l126 lab=dac_m}
C {sg13g2_pr/cap_cmim.sym} 680 530 0 0 {name=cdac_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 500 0 0 {name=l127 lab=dac_m}
C {lab_pin.sym} 680 560 0 0 {name=l128 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 500 0 0 {name=xdac_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 500 0 0 {name=l129 lab=dac_m}
C {lab_pin.sym} 840 500 2 0 {name=l130 lab=ac_d}
C {sg13g2_pr/cap_cmim.sym} 880 530 0 0 {name=cdac_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l131 lab=ac_d}
C {lab_pin.sym} 880 560 0 0 {name=l132 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 650 0 0 {name=xdaz1_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 650 0 0 {name=l133 lab=az}
C {lab_pin.sym} 640 650 2 0 {name=l134 lab=daz1_m}
C {sg13g2_pr/cap_cmim.sym} 680 680 0 0 {name=cdaz1_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 650 0 0 {name=l135 lab=daz1_m}
C {lab_pin.sym} 680 710 0 0 {name=l136 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 650 0 0 {name=xdaz1_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 650 0 0 {name=l137 lab=daz1_m}
C {lab_pin.sym} 840 650 2 0 {name=l138 lab=az_d1}
C {sg13g2_pr/cap_cmim.sym} 880 680 0 0 {name=cdaz1_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 650 0 0 {name=l139 lab=az_d1}
C {lab_pin.sym} 880 710 0 0 {name=l140 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 800 0 0 {name=xdaz2_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 800 0 0 {name=l141 lab=az_d1}
C {lab_pin.sym} 640 800 2 0 {name=l142 lab=daz2_m}
C {sg13g2_pr/cap_cmim.sym} 680 830 0 0 {name=cdaz2_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l143 lab=daz2_m}
C {lab_pin.sym} 680 860 0 0 {name=l144 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 800 0 0 {name=xdaz2_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 800 0 0 {name=l145 lab=daz2_m}
C {lab_pin.sym} 840 800 2 0 {name=l146 lab=az_d2}
C {sg13g2_pr/cap_cmim.sym} 880 830 0 0 {name=cdaz2_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l147 lab=az_d2}
C {lab_pin.sym} 880 860 0 0 {name=l148 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 950 0 0 {name=xdaz3_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 950 0 0 {name=l149 lab=az_d2}
C {lab_pin.sym} 640 950 2 0 {name=l150 lab=daz3_m}
C {sg13g2_pr/cap_cmim.sym} 680 980 0 0 {name=cdaz3_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 950 0 0 {name=l151 lab=daz3_m}
C {lab_pin.sym} 680 1010 0 0 {name=l152 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 950 0 0 {name=xdaz3_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 950 0 0 {name=l153 lab=daz3_m}
C {lab_pin.sym} 840 950 2 0 {name=l154 lab=az_d3}
C {sg13g2_pr/cap_cmim.sym} 880 980 0 0 {name=cdaz3_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 950 0 0 {name=l155 lab=az_d3}
C {lab_pin.sym} 880 1010 0 0 {name=l156 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1100 0 0 {name=xdaz4_a VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 560 1100 0 0 {name=l157 lab=az_d3}
C {lab_pin.sym} 640 1100 2 0 {name=l158 lab=daz4_m}
C {sg13g2_pr/cap_cmim.sym} 680 1130 0 0 {name=cdaz4_a model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1100 0 0 {name=l159 lab=daz4_m}
C {lab_pin.sym} 680 1160 0 0 {name=l160 lab=DVSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 1100 0 0 {name=xdaz4_b VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 760 1100 0 0 {name=l161 lab=daz4_m}
C {lab_pin.sym} 840 1100 2 0 {name=l162 lab=az_d4}
C {sg13g2_pr/cap_cmim.sym} 880 1130 0 0 {name=cdaz4_b model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=l163 lab=az_d4}
C {lab_pin.sym} 880 1160 0 0 {name=l164 lab=DVSS}
T {each switch closes one delay after its phase starts and opens at once} 1200 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1300 -400 0 0 {name=xo_smp VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1260 -400 0 0 {name=l165 lab=smp_d}
C {lab_pin.sym} 1340 -400 2 0 {name=l166 lab=S_SMP}
T {left plates open one delay after the right plate} 1370 -410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1300 -300 0 0 {name=xo_rv VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 -320 0 0 {name=l167 lab=rv}
C {lab_pin.sym} 1240 -280 0 0 {name=l168 lab=rv_d}
C {lab_pin.sym} 1360 -300 2 0 {name=l169 lab=S_RV}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1300 -200 0 0 {name=xo_cm VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 -220 0 0 {name=l170 lab=cm}
C {lab_pin.sym} 1240 -180 0 0 {name=l171 lab=cm_d}
C {lab_pin.sym} 1360 -200 2 0 {name=l172 lab=S_CM}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1300 -100 0 0 {name=xo_sh VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 -120 0 0 {name=l173 lab=shr}
C {lab_pin.sym} 1240 -80 0 0 {name=l174 lab=shr_d}
C {lab_pin.sym} 1360 -100 2 0 {name=l175 lab=S_SH}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1300 0 0 0 {name=xo_is VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 -20 0 0 {name=l176 lab=is}
C {lab_pin.sym} 1240 20 0 0 {name=l177 lab=is_d}
C {lab_pin.sym} 1360 0 2 0 {name=l178 lab=S_IS}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1300 100 0 0 {name=xo_ix VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 80 0 0 {name=l179 lab=ix}
C {lab_pin.sym} 1240 120 0 0 {name=l180 lab=ix_d}
C {lab_pin.sym} 1360 100 2 0 {name=l181 lab=S_IX}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1300 200 0 0 {name=xo_az VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 180 0 0 {name=l182 lab=az}
C {lab_pin.sym} 1240 220 0 0 {name=l183 lab=az_d1}
C {lab_pin.sym} 1360 200 2 0 {name=l184 lab=S_AZ}
T {outputs leave CA first} 1370 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1300 300 0 0 {name=xo_as VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 260 0 0 {name=l185 lab=az}
C {lab_pin.sym} 1240 300 0 0 {name=l186 lab=az_d1}
C {lab_pin.sym} 1240 340 0 0 {name=l186b lab=EN_PARK}
C {lab_pin.sym} 1360 300 2 0 {name=l187 lab=S_AS}
T {auxiliary gates move onto CS one delay later, never in power-down} 1370 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1300 400 0 0 {name=xo_ac VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 380 0 0 {name=l188 lab=ac}
C {lab_pin.sym} 1240 420 0 0 {name=l189 lab=ac_d}
C {lab_pin.sym} 1360 400 2 0 {name=l190 lab=S_AC}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 1300 550 0 0 {name=xo_sz VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 510 0 0 {name=l191 lab=az_d1}
C {lab_pin.sym} 1240 550 0 0 {name=l192 lab=az_d2}
C {lab_pin.sym} 1240 590 0 0 {name=l193 lab=EN_PARK}
C {lab_pin.sym} 1360 550 2 0 {name=l194 lab=S_SZ}
T {summing nodes released two delays after} 1370 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1300 700 0 0 {name=xo_ov VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 680 0 0 {name=l195 lab=az_d2}
C {lab_pin.sym} 1240 720 0 0 {name=l196 lab=az_d3}
C {lab_pin.sym} 1360 700 2 0 {name=l197 lab=S_OV}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1300 850 0 0 {name=xo_oo VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1240 810 0 0 {name=l198 lab=az}
C {lab_pin.sym} 1240 850 0 0 {name=l199 lab=az_d4}
C {lab_pin.sym} 1240 890 0 0 {name=l200 lab=EN_PARK}
C {lab_pin.sym} 1360 850 2 0 {name=l201 lab=S_OO}
T {CINT rejoins the output last} 1370 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1300 1000 0 0 {name=xo_park VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1260 1000 0 0 {name=l202 lab=EN_PARK}
C {lab_pin.sym} 1340 1000 2 0 {name=l203 lab=PARK}
