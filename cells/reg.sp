.subckt reg ibias_reg vreg vdd vss
* reference string and filter
* ibias_reg through the string to vss, no mirror from vdd. the pin sits at
* 0.70 V so that the soc's source keeps its headroom at 1.08 V; the 0.68 V tap
* is compared with 0.756 of vreg and the 0.45 V tap biases the load cascodes
xrr1 ibias_reg tap vss rppd w=1.0u l=7.445u b=0
xrr2 tap tcas vss rppd w=1.0u l=88.218u b=0
xrr3 tcas tm vss rppd w=1.0u l=86.787u b=0
xrr4 tm vss vss rppd w=1.0u l=86.787u b=0
xrf tap vref vss rppd w=1.0u l=386.652u b=0
xcf vref vss cap_cmim w=29.81u l=29.81u m=3
* feedback divider: fb = 0.68 / 0.9 of vreg
xrd1 vreg fb vss rppd w=1.0u l=281.62u b=0
xrd2 fb fm vss rppd w=1.0u l=290.39u b=0
xrd3 fm fm2 vss rppd w=1.0u l=290.39u b=0
xrd4 fm2 vss vss rppd w=1.0u l=290.39u b=0
* input pair with source degeneration, resistor tail
xm1 nt fb s1 vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm2 o vref s2 vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrs1 s1 tl vss rppd w=1.0u l=38.421u b=0
xrs2 s2 tl vss rppd w=1.0u l=38.421u b=0
xrt tl vss vss rppd w=1.0u l=34.552u b=0
* vdd-referenced load with cascodes. the cascodes sit in their own n-well with
* the bulk on the source, so body effect does not move c2 with vdd
xm3 c1 nt vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm5 nt tcas c1 c1 sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm4 c2 nt vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm6 o tcas c2 c2 sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* miller capacitance through the cascode node c2, so the pass gate o sees only
* the vdd-referenced mirror and follows vdd at ripple frequencies
xcc vreg c2 cap_cmim w=25.82u l=25.82u m=2
* pass device, sized for 0.17 V of headroom at 1.3 mA at slow
xmp vreg o vdd vdd sg13_lv_pmos w=1000u l=0.5u ng=100 as=193p ad=190p ps=1059u pd=1038u
xco vreg vss cap_cmim w=29.88u l=29.88u m=112
* wire estimates
cwo o vss 10f
cwv vreg vss 20f
.ends reg
