.subckt reg ibias_reg rst vreg vdd vss
* reference string and filter
* ibias_reg through the string to vss, no mirror from vdd. the pin sits below
* 0.70 V so that the soc's source keeps its headroom at 1.08 V; the 0.68 V tap
* is compared with 0.756 of vreg and biases the load cascodes
xrr1 ibias_reg tap vss rppd w=1.0u l=3.0u b=0
xrr2 tap tm vss rppd w=1.0u l=88.8u b=0
xrr3 tm tm2 vss rppd w=1.0u l=88.8u b=0
xrr4 tm2 vss vss rppd w=1.0u l=88.8u b=0

* reference filter, pole near 5 khz so that the pin's and the string's noise
* stays below the band. the capacitor is kept small because while rst is high
* the bypass charges it from the tap's 69 kohm, and vref must be within 2 %
* by the release
xrf tap vref vss rppd w=0.5u l=15000u b=0
xcf vref vss cap_cmim w=50.5u l=50.5u

* filter bypass while rst is high. the gate is wide because at slow_cold the nmos
* has only about 0.44 V of drive over the 0.68 V tap
xmin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn tap rst vref vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbp tap rstb vref vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* feedback divider: fb = 0.68 / 0.9 of vreg, 150 kohm for its noise
xrd1 vreg fb vss rppd w=1.0u l=140.81u b=0
xrd2 fb fm vss rppd w=1.0u l=145.195u b=0
xrd3 fm fm2 vss rppd w=1.0u l=145.195u b=0
xrd4 fm2 vss vss rppd w=1.0u l=145.195u b=0

* input pair, resistor tail of about 21 uA. no degeneration and weak inversion,
* for the most gm against the load's noise
xm1 d1 fb tl vss sg13_lv_nmos w=24u l=4u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
xm2 d2 vref tl vss sg13_lv_nmos w=24u l=4u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
xrt tl vss vss rppd w=1.0u l=62u b=0

* nmos cascodes on the pair, gates on the 0.68 V tap. a pmos cascode in the
* load went into triode at fast, where the pass gate rises to 0.89 V, and a
* vss-referenced gate cannot serve both 1.08 V and 1.32 V
xm5 nt tap d1 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=50.4u pd=33.6u
xm6 o tap d2 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=50.4u pd=33.6u

* vdd-referenced mirror load, so the pass gate o follows vdd. weak inversion
* keeps the headroom. l = 2 um puts the mirror's pole near 22 mhz, ten times
* the loop's crossover. at 100 khz its thermal noise still outweighs its flicker
xm3 nt nt vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xm4 o nt vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u

* miller capacitance into the cascode's source d2, a low-impedance node held
* from vss, so the pass gate sees only the mirror at ripple frequencies.
* 6 pf sets the crossover of gm1 / cc near 2.2 mhz (3.3 mhz at fast)
xcc vreg d2 cap_cmim w=25.82u l=25.82u m=6

* pass device, sized for 0.17 V of headroom at 1.3 mA at slow
xmp vreg o vdd vdd sg13_lv_pmos w=1000u l=0.5u ng=100 as=193p ad=190p ps=1059u pd=1038u
xco vreg vss cap_cmim w=29.88u l=29.88u m=112
* wire estimates
cwo o vss 10f
cwv vreg vss 20f
.ends reg
