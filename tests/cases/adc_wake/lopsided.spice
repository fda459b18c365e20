* integrator with the OTA flat, two fingers on one side and one on the other and one PMOS that is not in the pair
.subckt integrator VINP VINM SP SM OUTP OUTM AVDD AVSS
X9 xota_foldm sm xota_tail xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u
X18 xota_tail sp xota_foldp xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u
X20 xota_foldp sp xota_tail xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u
X40 xota_topp sp AVDD AVDD sg13_lv_pmos w=4u l=1u
X41 AVSS IBN xota_foldp AVSS sg13_lv_nmos w=4u l=2u
.ends
