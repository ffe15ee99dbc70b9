.subckt reg ibias_reg vreg vdd vss
* reference string and filter
* ibias_reg through the string to vss, no mirror from vdd. the pin sits below
* 0.70 V so that the soc's source keeps its headroom at 1.08 V; the 0.68 V tap
* is compared with 0.756 of vreg and biases the load cascodes
xrr1 ibias_reg tap vss rppd w=1.0u l=3.0u b=0
xrr2 tap tm vss rppd w=1.0u l=88.8u b=0
xrr3 tm tm2 vss rppd w=1.0u l=88.8u b=0
xrr4 tm2 vss vss rppd w=1.0u l=88.8u b=0
xrf tap vref vss rppd w=1.0u l=386.652u b=0
xcf vref vss cap_cmim w=29.81u l=29.81u m=3
* feedback divider: fb = 0.68 / 0.9 of vreg
xrd1 vreg fb vss rppd w=1.0u l=281.62u b=0
xrd2 fb fm vss rppd w=1.0u l=290.39u b=0
xrd3 fm fm2 vss rppd w=1.0u l=290.39u b=0
xrd4 fm2 vss vss rppd w=1.0u l=290.39u b=0
* input pair with source degeneration, resistor tail
xm1 d1 fb s1 vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm2 d2 vref s2 vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrs1 s1 tl vss rppd w=1.0u l=38.421u b=0
xrs2 s2 tl vss rppd w=1.0u l=38.421u b=0
xrt tl vss vss rppd w=1.0u l=34.552u b=0

* nmos cascodes on the pair, gates on the 0.68 V tap. a pmos cascode in the
* load went into triode at fast, where the pass gate rises to 0.89 V, and a
* vss-referenced gate cannot serve both 1.08 V and 1.32 V
xm5 nt tap d1 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=50.4u pd=33.6u
xm6 o tap d2 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=50.4u pd=33.6u

* vdd-referenced mirror load, so the pass gate o follows vdd
xm3 nt nt vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm4 o nt vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* miller capacitance into the cascode's source d2, a low-impedance node held
* from vss, so the pass gate sees only the mirror at ripple frequencies
xcc vreg d2 cap_cmim w=25.82u l=25.82u m=4

* pass device, sized for 0.17 V of headroom at 1.3 mA at slow
xmp vreg o vdd vdd sg13_lv_pmos w=1000u l=0.5u ng=100 as=193p ad=190p ps=1059u pd=1038u
xco vreg vss cap_cmim w=29.88u l=29.88u m=112
* wire estimates
cwo o vss 10f
cwv vreg vss 20f
.ends reg
