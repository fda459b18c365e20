* two transistors and a plate across them
.subckt pair IN OUT EN AVDD AVSS
XMpass IN GATE OUT AVSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMload OUT EN AVDD
+ AVDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCplate GATE IN cap_cmim w=5u l=5u m=1
XCwire GATE AVSS cparasitic C=1f
.ends
