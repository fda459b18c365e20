v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -600 0 0 {name=p1 lab=VINP}
C {ipin.sym} -1400 -580 0 0 {name=p2 lab=VINM}
C {ipin.sym} -1400 -560 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -1400 -540 0 0 {name=p4 lab=VREFM}
C {ipin.sym} -1400 -520 0 0 {name=p5 lab=VCM}
C {ipin.sym} -1400 -500 0 0 {name=p6 lab=VCMI}
C {ipin.sym} -1400 -480 0 0 {name=p7 lab=S_SMP}
C {ipin.sym} -1400 -460 0 0 {name=p8 lab=S_RV}
C {ipin.sym} -1400 -440 0 0 {name=p9 lab=S_CM}
C {ipin.sym} -1400 -420 0 0 {name=p10 lab=S_SH}
C {ipin.sym} -1400 -400 0 0 {name=p11 lab=S_IS}
C {ipin.sym} -1400 -380 0 0 {name=p12 lab=S_IX}
C {ipin.sym} -1400 -360 0 0 {name=p13 lab=S_SZ}
C {ipin.sym} -1400 -340 0 0 {name=p14 lab=S_OV}
C {ipin.sym} -1400 -320 0 0 {name=p15 lab=S_OO}
C {ipin.sym} -1400 -300 0 0 {name=p16 lab=S_AZ}
C {ipin.sym} -1400 -280 0 0 {name=p17 lab=S_AS}
C {ipin.sym} -1400 -260 0 0 {name=p18 lab=S_AC}
C {ipin.sym} -1400 -240 0 0 {name=p19 lab=PARK}
C {ipin.sym} -1400 -220 0 0 {name=p20 lab=IBP_OTA}
C {ipin.sym} -1400 -200 0 0 {name=p21 lab=IBN_OTA}
C {ipin.sym} -1400 -180 0 0 {name=p22 lab=IBP_CMFB}
C {opin.sym} -1400 -160 0 0 {name=p23 lab=OUTP}
C {opin.sym} -1400 -140 0 0 {name=p24 lab=OUTM}
C {opin.sym} -1400 -80 0 0 {name=p27 lab=FBP}
C {opin.sym} -1400 -60 0 0 {name=p28 lab=FBM}
C {iopin.sym} -1400 -120 0 0 {name=p25 lab=AVDD}
C {iopin.sym} -1400 -100 0 0 {name=p26 lab=AVSS}
T {OTA and common-mode loop} -200 -760 0 0 0.2 0.2 {}
C {ota.sym} 0 -600 0 0 {name=xota}
C {lab_pin.sym} -120 -720 0 0 {name=l27 lab=SP}
C {lab_pin.sym} -120 -680 0 0 {name=l28 lab=SM}
C {lab_pin.sym} 120 -720 2 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 120 -680 2 0 {name=l30 lab=OUTM}
C {lab_pin.sym} -120 -640 0 0 {name=l31 lab=GAP}
C {lab_pin.sym} -120 -600 0 0 {name=l32 lab=GAM}
C {lab_pin.sym} -120 -560 0 0 {name=l33 lab=VCMFB}
C {lab_pin.sym} -120 -520 0 0 {name=l34 lab=IBP_OTA}
C {lab_pin.sym} -120 -480 0 0 {name=l35 lab=IBN_OTA}
C {lab_pin.sym} 0 -780 0 0 {name=l36 lab=AVDD}
C {lab_pin.sym} 0 -420 0 0 {name=l37 lab=AVSS}
T {summing nodes SP and SM sit at VCMI} 70 -610 0 0 0.2 0.2 {}
C {cmfb.sym} 500 -600 0 0 {name=xcmfb}
C {lab_pin.sym} 380 -660 0 0 {name=l38 lab=FBP}
C {lab_pin.sym} 380 -620 0 0 {name=l39 lab=FBM}
C {lab_pin.sym} 380 -580 0 0 {name=l40 lab=VCM}
C {lab_pin.sym} 620 -660 2 0 {name=l41 lab=VCMFB}
C {lab_pin.sym} 380 -540 0 0 {name=l42 lab=IBP_CMFB}
C {lab_pin.sym} 500 -720 0 0 {name=l43 lab=AVDD}
C {lab_pin.sym} 500 -480 0 0 {name=l44 lab=AVSS}
T {charge-sharing DAC, positive half} -200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=c1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l45 lab=N1}
C {lab_pin.sym} 0 30 0 0 {name=l46 lab=AVSS}
T {5 pF unit, far plate on AVSS, top plate on the shared node as on C2} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=c2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l47 lab=N2}
C {lab_pin.sym} 400 30 0 0 {name=l48 lab=R2}
T {5 pF unit, equal to C1 so that each share halves the charge} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=cintp model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l49 lab=SP}
C {lab_pin.sym} 800 30 0 0 {name=l50 lab=OM}
T {5 pF, bottom plate on the output side to keep the summing node light} 870 -10 0 0 0.2 0.2 {}
C {sw_boot.sym} 0 200 0 0 {name=xsref_p}
C {lab_pin.sym} -80 180 0 0 {name=l51 lab=VREFP}
C {lab_pin.sym} 80 180 2 0 {name=l52 lab=N1}
C {lab_pin.sym} -80 220 0 0 {name=l53 lab=S_SMP}
C {lab_pin.sym} 0 120 0 0 {name=l54 lab=AVDD}
C {lab_pin.sym} 0 280 0 0 {name=l55 lab=AVSS}
C {lab_pin.sym} 80 220 2 0 {name=l56 lab=VREFP}
C {sw_boot.sym} 250 200 0 0 {name=xssh_p}
C {lab_pin.sym} 170 180 0 0 {name=l57 lab=N2}
C {lab_pin.sym} 330 180 2 0 {name=l58 lab=N1}
C {lab_pin.sym} 170 220 0 0 {name=l59 lab=S_SH}
C {lab_pin.sym} 250 120 0 0 {name=l60 lab=AVDD}
C {lab_pin.sym} 250 280 0 0 {name=l61 lab=AVSS}
C {lab_pin.sym} 330 220 2 0 {name=l62 lab=VCM}
T {share switch, A side on the C2 node, boost tracks VCM so that no charge is taken from the shared nodes} 320 190 0 0 0.2 0.2 {}
C {sw_boot.sym} 0 400 0 0 {name=xdmb1_p}
C {lab_pin.sym} -80 380 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 80 380 2 0 {name=l64 lab=N1}
C {lab_pin.sym} -80 420 0 0 {name=l65 lab=AVSS}
C {lab_pin.sym} 0 320 0 0 {name=l66 lab=AVDD}
C {lab_pin.sym} 0 480 0 0 {name=l67 lab=AVSS}
C {lab_pin.sym} 80 420 2 0 {name=l68 lab=VCM}
T {dummy for the VCM switch of the other node} 70 390 0 0 0.2 0.2 {}
C {sw_boot.sym} 250 400 0 0 {name=xdma1_p}
C {lab_pin.sym} 170 380 0 0 {name=l69 lab=N1}
C {lab_pin.sym} 330 380 2 0 {name=l70 lab=VCM}
C {lab_pin.sym} 170 420 0 0 {name=l71 lab=AVSS}
C {lab_pin.sym} 250 320 0 0 {name=l72 lab=AVDD}
C {lab_pin.sym} 250 480 0 0 {name=l73 lab=AVSS}
C {lab_pin.sym} 330 420 2 0 {name=l74 lab=N1}
T {dummy for the A side of the share switch} 320 390 0 0 0.2 0.2 {}
C {sw_boot.sym} 500 200 0 0 {name=xsin_p}
C {lab_pin.sym} 420 180 0 0 {name=l75 lab=VINP}
C {lab_pin.sym} 580 180 2 0 {name=l76 lab=N2}
C {lab_pin.sym} 420 220 0 0 {name=l77 lab=S_SMP}
C {lab_pin.sym} 500 120 0 0 {name=l78 lab=AVDD}
C {lab_pin.sym} 500 280 0 0 {name=l79 lab=AVSS}
C {lab_pin.sym} 580 220 2 0 {name=l80 lab=VINP}
C {sw_boot.sym} 750 200 0 0 {name=xscm_p}
C {lab_pin.sym} 670 180 0 0 {name=l81 lab=VCM}
C {lab_pin.sym} 830 180 2 0 {name=l82 lab=N2}
C {lab_pin.sym} 670 220 0 0 {name=l83 lab=S_CM}
C {lab_pin.sym} 750 120 0 0 {name=l84 lab=AVDD}
C {lab_pin.sym} 750 280 0 0 {name=l85 lab=AVSS}
C {lab_pin.sym} 830 220 2 0 {name=l86 lab=VCM}
C {sw_boot.sym} 500 400 0 0 {name=xdmb2_p}
C {lab_pin.sym} 420 380 0 0 {name=l87 lab=VCM}
C {lab_pin.sym} 580 380 2 0 {name=l88 lab=N2}
C {lab_pin.sym} 420 420 0 0 {name=l89 lab=AVSS}
C {lab_pin.sym} 500 320 0 0 {name=l90 lab=AVDD}
C {lab_pin.sym} 500 480 0 0 {name=l91 lab=AVSS}
C {lab_pin.sym} 580 420 2 0 {name=l92 lab=VCM}
T {dummy for the B side of the share switch} 570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=mpk1_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 2 0 {name=l93 lab=N1}
C {lab_pin.sym} 980 200 0 0 {name=l94 lab=PARK}
C {lab_pin.sym} 1020 230 2 0 {name=l95 lab=AVSS}
C {lab_pin.sym} 1020 200 2 0 {name=l96 lab=AVSS}
T {park switches, equal on both shared nodes} 1070 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=mpk2_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 2 0 {name=l97 lab=N2}
C {lab_pin.sym} 1080 200 0 0 {name=l98 lab=PARK}
C {lab_pin.sym} 1120 230 2 0 {name=l99 lab=AVSS}
C {lab_pin.sym} 1120 200 2 0 {name=l100 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=mrv_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l101 lab=R2}
C {lab_pin.sym} -20 600 0 0 {name=l102 lab=S_RV}
C {lab_pin.sym} 20 630 2 0 {name=l103 lab=VCMI}
C {lab_pin.sym} 20 600 2 0 {name=l104 lab=AVSS}
T {far plate to VCMI, low level so plain NMOS} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=mis_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 2 0 {name=l105 lab=R2}
C {lab_pin.sym} 180 600 0 0 {name=l106 lab=S_IS}
C {lab_pin.sym} 220 630 2 0 {name=l107 lab=SP}
C {lab_pin.sym} 220 600 2 0 {name=l108 lab=AVSS}
T {about 200 ohm against 5 pF in the integrate loop} 270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=mix_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 2 0 {name=l109 lab=R2}
C {lab_pin.sym} 380 600 0 0 {name=l110 lab=S_IX}
C {lab_pin.sym} 420 630 2 0 {name=l111 lab=SM}
C {lab_pin.sym} 420 600 2 0 {name=l112 lab=AVSS}
T {cross-coupled twin gives the opposite sign} 470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=msz_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 2 0 {name=l113 lab=SP}
C {lab_pin.sym} 580 600 0 0 {name=l114 lab=S_SZ}
C {lab_pin.sym} 620 630 2 0 {name=l115 lab=VCMI}
C {lab_pin.sym} 620 600 2 0 {name=l116 lab=AVSS}
T {holds the summing node during autozero} 670 590 0 0 0.2 0.2 {}
C {sw_boot.sym} 0 800 0 0 {name=xsoo_p}
C {lab_pin.sym} -80 780 0 0 {name=l117 lab=FBM}
C {lab_pin.sym} 80 780 2 0 {name=l118 lab=OM}
C {lab_pin.sym} -80 820 0 0 {name=l119 lab=S_OO}
C {lab_pin.sym} 0 720 0 0 {name=l120 lab=AVDD}
C {lab_pin.sym} 0 880 0 0 {name=l121 lab=AVSS}
C {lab_pin.sym} 80 820 2 0 {name=l122 lab=FBM}
C {sw_boot.sym} 250 800 0 0 {name=xsov_p}
C {lab_pin.sym} 170 780 0 0 {name=l123 lab=VCM}
C {lab_pin.sym} 330 780 2 0 {name=l124 lab=OM}
C {lab_pin.sym} 170 820 0 0 {name=l125 lab=S_OV}
C {lab_pin.sym} 250 720 0 0 {name=l126 lab=AVDD}
C {lab_pin.sym} 250 880 0 0 {name=l127 lab=AVSS}
C {lab_pin.sym} 330 820 2 0 {name=l128 lab=VCM}
T {holds CINT at VCM while the OTA autozeroes} 320 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=mpko_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 2 0 {name=l129 lab=OM}
C {lab_pin.sym} 480 800 0 0 {name=l130 lab=PARK}
C {lab_pin.sym} 520 830 2 0 {name=l131 lab=AVSS}
C {lab_pin.sym} 520 800 2 0 {name=l132 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=ca_p model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l133 lab=CAP}
C {lab_pin.sym} 0 1030 0 0 {name=l134 lab=AVSS}
T {CA 0.55 pF, averaging fraction near 1/24} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=cs1_p model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l135 lab=CSP}
C {lab_pin.sym} 200 1030 0 0 {name=l136 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=cs2_p model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=lcs1p lab=CSP}
C {lab_pin.sym} 1600 1030 0 0 {name=lcg1p lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 2600 1000 0 0 {name=cs3_p model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 970 0 0 {name=lcs2p lab=CSP}
C {lab_pin.sym} 2600 1030 0 0 {name=lcg2p lab=AVSS}
T {CS, three 5 pF units in the array ring, averaging fraction near 1/30} 270 990 0 0 0.2 0.2 {}
C {sw_boot.sym} 400 1000 0 0 {name=xsoa_p}
C {lab_pin.sym} 320 980 0 0 {name=l137 lab=FBM}
C {lab_pin.sym} 480 980 2 0 {name=l138 lab=CAP}
C {lab_pin.sym} 320 1020 0 0 {name=l139 lab=S_AZ}
C {lab_pin.sym} 400 920 0 0 {name=l140 lab=AVDD}
C {lab_pin.sym} 400 1080 0 0 {name=l141 lab=AVSS}
C {lab_pin.sym} 480 1020 2 0 {name=l142 lab=FBM}
T {output onto CA, opposite auxiliary gate} 470 990 0 0 0.2 0.2 {}
C {sw_boot.sym} 650 1000 0 0 {name=xsaa_p}
C {lab_pin.sym} 570 980 0 0 {name=l143 lab=CAP}
C {lab_pin.sym} 730 980 2 0 {name=l144 lab=GAP}
C {lab_pin.sym} 570 1020 0 0 {name=l145 lab=S_AZ}
C {lab_pin.sym} 650 920 0 0 {name=l146 lab=AVDD}
C {lab_pin.sym} 650 1080 0 0 {name=l147 lab=AVSS}
C {lab_pin.sym} 730 1020 2 0 {name=l148 lab=VCM}
T {boost tracks VCM, so no charge is taken from CA} 720 990 0 0 0.2 0.2 {}
C {sw_boot.sym} 400 1200 0 0 {name=xsas_p}
C {lab_pin.sym} 320 1180 0 0 {name=l149 lab=CSP}
C {lab_pin.sym} 480 1180 2 0 {name=l150 lab=GAP}
C {lab_pin.sym} 320 1220 0 0 {name=l151 lab=S_AS}
C {lab_pin.sym} 400 1120 0 0 {name=l152 lab=AVDD}
C {lab_pin.sym} 400 1280 0 0 {name=l153 lab=AVSS}
C {lab_pin.sym} 480 1220 2 0 {name=l154 lab=VCM}
T {boost tracks VCM, so no charge is taken from CS} 470 1190 0 0 0.2 0.2 {}
C {sw_boot.sym} 650 1200 0 0 {name=xsac_p}
C {lab_pin.sym} 570 1180 0 0 {name=l155 lab=CAP}
C {lab_pin.sym} 730 1180 2 0 {name=l156 lab=CSP}
C {lab_pin.sym} 570 1220 0 0 {name=l157 lab=S_AC}
C {lab_pin.sym} 650 1120 0 0 {name=l158 lab=AVDD}
C {lab_pin.sym} 650 1280 0 0 {name=l159 lab=AVSS}
C {lab_pin.sym} 730 1220 2 0 {name=l160 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=mpka_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 2 0 {name=l161 lab=CAP}
C {lab_pin.sym} 880 1000 0 0 {name=l162 lab=PARK}
C {lab_pin.sym} 920 1030 2 0 {name=l163 lab=AVSS}
C {lab_pin.sym} 920 1000 2 0 {name=l164 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=mpks_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 2 0 {name=l165 lab=CSP}
C {lab_pin.sym} 980 1000 0 0 {name=l166 lab=PARK}
C {lab_pin.sym} 1020 1030 2 0 {name=l167 lab=AVSS}
C {lab_pin.sym} 1020 1000 2 0 {name=l168 lab=AVSS}
T {charge-sharing DAC, negative half} -200 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=c3 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l187 lab=N3}
C {lab_pin.sym} 0 1430 0 0 {name=l188 lab=AVSS}
T {5 pF unit, far plate on AVSS, top plate on the shared node as on C4} 70 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=c4 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l189 lab=N4}
C {lab_pin.sym} 400 1430 0 0 {name=l190 lab=R4}
T {5 pF unit, equal to C3 so that each share halves the charge} 470 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=cintm model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l191 lab=SM}
C {lab_pin.sym} 800 1430 0 0 {name=l192 lab=OP}
T {5 pF, bottom plate on the output side to keep the summing node light} 870 1390 0 0 0.2 0.2 {}
C {sw_boot.sym} 0 1600 0 0 {name=xsref_m}
C {lab_pin.sym} -80 1580 0 0 {name=l193 lab=VREFM}
C {lab_pin.sym} 80 1580 2 0 {name=l194 lab=N3}
C {lab_pin.sym} -80 1620 0 0 {name=l195 lab=S_SMP}
C {lab_pin.sym} 0 1520 0 0 {name=l196 lab=AVDD}
C {lab_pin.sym} 0 1680 0 0 {name=l197 lab=AVSS}
C {lab_pin.sym} 80 1620 2 0 {name=l198 lab=VREFM}
C {sw_boot.sym} 250 1600 0 0 {name=xssh_m}
C {lab_pin.sym} 170 1580 0 0 {name=l199 lab=N4}
C {lab_pin.sym} 330 1580 2 0 {name=l200 lab=N3}
C {lab_pin.sym} 170 1620 0 0 {name=l201 lab=S_SH}
C {lab_pin.sym} 250 1520 0 0 {name=l202 lab=AVDD}
C {lab_pin.sym} 250 1680 0 0 {name=l203 lab=AVSS}
C {lab_pin.sym} 330 1620 2 0 {name=l204 lab=VCM}
T {share switch, A side on the C2 node, boost tracks VCM so that no charge is taken from the shared nodes} 320 1590 0 0 0.2 0.2 {}
C {sw_boot.sym} 0 1800 0 0 {name=xdmb1_m}
C {lab_pin.sym} -80 1780 0 0 {name=l205 lab=VCM}
C {lab_pin.sym} 80 1780 2 0 {name=l206 lab=N3}
C {lab_pin.sym} -80 1820 0 0 {name=l207 lab=AVSS}
C {lab_pin.sym} 0 1720 0 0 {name=l208 lab=AVDD}
C {lab_pin.sym} 0 1880 0 0 {name=l209 lab=AVSS}
C {lab_pin.sym} 80 1820 2 0 {name=l210 lab=VCM}
T {dummy for the VCM switch of the other node} 70 1790 0 0 0.2 0.2 {}
C {sw_boot.sym} 250 1800 0 0 {name=xdma1_m}
C {lab_pin.sym} 170 1780 0 0 {name=l211 lab=N3}
C {lab_pin.sym} 330 1780 2 0 {name=l212 lab=VCM}
C {lab_pin.sym} 170 1820 0 0 {name=l213 lab=AVSS}
C {lab_pin.sym} 250 1720 0 0 {name=l214 lab=AVDD}
C {lab_pin.sym} 250 1880 0 0 {name=l215 lab=AVSS}
C {lab_pin.sym} 330 1820 2 0 {name=l216 lab=N3}
T {dummy for the A side of the share switch} 320 1790 0 0 0.2 0.2 {}
C {sw_boot.sym} 500 1600 0 0 {name=xsin_m}
C {lab_pin.sym} 420 1580 0 0 {name=l217 lab=VINM}
C {lab_pin.sym} 580 1580 2 0 {name=l218 lab=N4}
C {lab_pin.sym} 420 1620 0 0 {name=l219 lab=S_SMP}
C {lab_pin.sym} 500 1520 0 0 {name=l220 lab=AVDD}
C {lab_pin.sym} 500 1680 0 0 {name=l221 lab=AVSS}
C {lab_pin.sym} 580 1620 2 0 {name=l222 lab=VINM}
C {sw_boot.sym} 750 1600 0 0 {name=xscm_m}
C {lab_pin.sym} 670 1580 0 0 {name=l223 lab=VCM}
C {lab_pin.sym} 830 1580 2 0 {name=l224 lab=N4}
C {lab_pin.sym} 670 1620 0 0 {name=l225 lab=S_CM}
C {lab_pin.sym} 750 1520 0 0 {name=l226 lab=AVDD}
C {lab_pin.sym} 750 1680 0 0 {name=l227 lab=AVSS}
C {lab_pin.sym} 830 1620 2 0 {name=l228 lab=VCM}
C {sw_boot.sym} 500 1800 0 0 {name=xdmb2_m}
C {lab_pin.sym} 420 1780 0 0 {name=l229 lab=VCM}
C {lab_pin.sym} 580 1780 2 0 {name=l230 lab=N4}
C {lab_pin.sym} 420 1820 0 0 {name=l231 lab=AVSS}
C {lab_pin.sym} 500 1720 0 0 {name=l232 lab=AVDD}
C {lab_pin.sym} 500 1880 0 0 {name=l233 lab=AVSS}
C {lab_pin.sym} 580 1820 2 0 {name=l234 lab=VCM}
T {dummy for the B side of the share switch} 570 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=mpk1_m l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 2 0 {name=l235 lab=N3}
C {lab_pin.sym} 980 1600 0 0 {name=l236 lab=PARK}
C {lab_pin.sym} 1020 1630 2 0 {name=l237 lab=AVSS}
C {lab_pin.sym} 1020 1600 2 0 {name=l238 lab=AVSS}
T {park switches, equal on both shared nodes} 1070 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=mpk2_m l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 2 0 {name=l239 lab=N4}
C {lab_pin.sym} 1080 1600 0 0 {name=l240 lab=PARK}
C {lab_pin.sym} 1120 1630 2 0 {name=l241 lab=AVSS}
C {lab_pin.sym} 1120 1600 2 0 {name=l242 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=mrv_m l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 2 0 {name=l243 lab=R4}
C {lab_pin.sym} -20 2000 0 0 {name=l244 lab=S_RV}
C {lab_pin.sym} 20 2030 2 0 {name=l245 lab=VCMI}
C {lab_pin.sym} 20 2000 2 0 {name=l246 lab=AVSS}
T {far plate to VCMI, low level so plain NMOS} 70 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=mis_m l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 2 0 {name=l247 lab=R4}
C {lab_pin.sym} 180 2000 0 0 {name=l248 lab=S_IS}
C {lab_pin.sym} 220 2030 2 0 {name=l249 lab=SM}
C {lab_pin.sym} 220 2000 2 0 {name=l250 lab=AVSS}
T {about 200 ohm against 5 pF in the integrate loop} 270 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=mix_m l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 2 0 {name=l251 lab=R4}
C {lab_pin.sym} 380 2000 0 0 {name=l252 lab=S_IX}
C {lab_pin.sym} 420 2030 2 0 {name=l253 lab=SP}
C {lab_pin.sym} 420 2000 2 0 {name=l254 lab=AVSS}
T {cross-coupled twin gives the opposite sign} 470 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=msz_m l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 2 0 {name=l255 lab=SM}
C {lab_pin.sym} 580 2000 0 0 {name=l256 lab=S_SZ}
C {lab_pin.sym} 620 2030 2 0 {name=l257 lab=VCMI}
C {lab_pin.sym} 620 2000 2 0 {name=l258 lab=AVSS}
T {holds the summing node during autozero} 670 1990 0 0 0.2 0.2 {}
C {sw_boot.sym} 0 2200 0 0 {name=xsoo_m}
C {lab_pin.sym} -80 2180 0 0 {name=l259 lab=FBP}
C {lab_pin.sym} 80 2180 2 0 {name=l260 lab=OP}
C {lab_pin.sym} -80 2220 0 0 {name=l261 lab=S_OO}
C {lab_pin.sym} 0 2120 0 0 {name=l262 lab=AVDD}
C {lab_pin.sym} 0 2280 0 0 {name=l263 lab=AVSS}
C {lab_pin.sym} 80 2220 2 0 {name=l264 lab=FBP}
C {sw_boot.sym} 250 2200 0 0 {name=xsov_m}
C {lab_pin.sym} 170 2180 0 0 {name=l265 lab=VCM}
C {lab_pin.sym} 330 2180 2 0 {name=l266 lab=OP}
C {lab_pin.sym} 170 2220 0 0 {name=l267 lab=S_OV}
C {lab_pin.sym} 250 2120 0 0 {name=l268 lab=AVDD}
C {lab_pin.sym} 250 2280 0 0 {name=l269 lab=AVSS}
C {lab_pin.sym} 330 2220 2 0 {name=l270 lab=VCM}
T {holds CINT at VCM while the OTA autozeroes} 320 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=mpko_m l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 2 0 {name=l271 lab=OP}
C {lab_pin.sym} 480 2200 0 0 {name=l272 lab=PARK}
C {lab_pin.sym} 520 2230 2 0 {name=l273 lab=AVSS}
C {lab_pin.sym} 520 2200 2 0 {name=l274 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=ca_m model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l275 lab=CAM}
C {lab_pin.sym} 0 2430 0 0 {name=l276 lab=AVSS}
T {CA 0.55 pF, averaging fraction near 1/24} 70 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=cs1_m model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l277 lab=CSM}
C {lab_pin.sym} 200 2430 0 0 {name=l278 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=cs2_m model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=lcs1m lab=CSM}
C {lab_pin.sym} 1600 2430 0 0 {name=lcg1m lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 2600 2400 0 0 {name=cs3_m model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2370 0 0 {name=lcs2m lab=CSM}
C {lab_pin.sym} 2600 2430 0 0 {name=lcg2m lab=AVSS}
T {CS, three 5 pF units in the array ring, averaging fraction near 1/30} 270 2390 0 0 0.2 0.2 {}
C {sw_boot.sym} 400 2400 0 0 {name=xsoa_m}
C {lab_pin.sym} 320 2380 0 0 {name=l279 lab=FBP}
C {lab_pin.sym} 480 2380 2 0 {name=l280 lab=CAM}
C {lab_pin.sym} 320 2420 0 0 {name=l281 lab=S_AZ}
C {lab_pin.sym} 400 2320 0 0 {name=l282 lab=AVDD}
C {lab_pin.sym} 400 2480 0 0 {name=l283 lab=AVSS}
C {lab_pin.sym} 480 2420 2 0 {name=l284 lab=FBP}
T {output onto CA, opposite auxiliary gate} 470 2390 0 0 0.2 0.2 {}
C {sw_boot.sym} 650 2400 0 0 {name=xsaa_m}
C {lab_pin.sym} 570 2380 0 0 {name=l285 lab=CAM}
C {lab_pin.sym} 730 2380 2 0 {name=l286 lab=GAM}
C {lab_pin.sym} 570 2420 0 0 {name=l287 lab=S_AZ}
C {lab_pin.sym} 650 2320 0 0 {name=l288 lab=AVDD}
C {lab_pin.sym} 650 2480 0 0 {name=l289 lab=AVSS}
C {lab_pin.sym} 730 2420 2 0 {name=l290 lab=VCM}
T {boost tracks VCM, so no charge is taken from CA} 720 2390 0 0 0.2 0.2 {}
C {sw_boot.sym} 400 2600 0 0 {name=xsas_m}
C {lab_pin.sym} 320 2580 0 0 {name=l291 lab=CSM}
C {lab_pin.sym} 480 2580 2 0 {name=l292 lab=GAM}
C {lab_pin.sym} 320 2620 0 0 {name=l293 lab=S_AS}
C {lab_pin.sym} 400 2520 0 0 {name=l294 lab=AVDD}
C {lab_pin.sym} 400 2680 0 0 {name=l295 lab=AVSS}
C {lab_pin.sym} 480 2620 2 0 {name=l296 lab=VCM}
T {boost tracks VCM, so no charge is taken from CS} 470 2590 0 0 0.2 0.2 {}
C {sw_boot.sym} 650 2600 0 0 {name=xsac_m}
C {lab_pin.sym} 570 2580 0 0 {name=l297 lab=CAM}
C {lab_pin.sym} 730 2580 2 0 {name=l298 lab=CSM}
C {lab_pin.sym} 570 2620 0 0 {name=l299 lab=S_AC}
C {lab_pin.sym} 650 2520 0 0 {name=l300 lab=AVDD}
C {lab_pin.sym} 650 2680 0 0 {name=l301 lab=AVSS}
C {lab_pin.sym} 730 2620 2 0 {name=l302 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=mpka_m l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 2 0 {name=l303 lab=CAM}
C {lab_pin.sym} 880 2400 0 0 {name=l304 lab=PARK}
C {lab_pin.sym} 920 2430 2 0 {name=l305 lab=AVSS}
C {lab_pin.sym} 920 2400 2 0 {name=l306 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=mpks_m l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 2 0 {name=l307 lab=CSM}
C {lab_pin.sym} 980 2400 0 0 {name=l308 lab=PARK}
C {lab_pin.sym} 1020 2430 2 0 {name=l309 lab=AVSS}
C {lab_pin.sym} 1020 2400 2 0 {name=l310 lab=AVSS}
