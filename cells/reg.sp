* reg: two-stage Miller regulator, vreg = 0.9 V for the VCO.
* ports: ibias_reg vreg vdd vss
*
* Reference: ibias_reg (10 uA from the bench, scaled by 260 ohm / rsh) flows
* through 4 x 22.5 kohm rppd to vss (no mirror from vdd); the 0.675 V tap is
* RC-filtered (xrf, xcf: about 0.5 us) and compared with 3/4 of vreg.
* First stage: degenerated nmos pair, pmos mirror load (xm3, xm4 from vdd) with
* pmos cascodes xm5, xm6. The cascode gates sit on the 0.45 V tap of the
* reference string, so c1 and c2 are vss-referenced low-impedance nodes.
* Miller capacitance xcc runs from vreg into c2 and reaches the pass gate o through
* the cascode xm6: o is loaded only by the vdd-referenced mirror and the pass
* device's own gate capacitance, so it follows vdd at ripple frequencies.
* Pass device xmp: 1000/0.5 um, saturated (gm/gds about 20) at 0.17 V and 1.3 mA at
* slow and slow_cold. xco: 150 pF at vreg.
* Quiescent: first stage about 15 uA, divider 3 uA.

.subckt reg ibias_reg vreg vdd vss
* reference string and filter
xrr1 ibias_reg tap vss rppd w=1.0u l=86.787u b=0
xrr2 tap tcas vss rppd w=1.0u l=86.787u b=0
xrr3 tcas tm vss rppd w=1.0u l=86.787u b=0
xrr4 tm vss vss rppd w=1.0u l=86.787u b=0
xrf tap vref vss rppd w=1.0u l=386.652u b=0
xcf vref vss cap_cmim w=29.81u l=29.81u m=3
* feedback divider: fb = 3/4 vreg
xrd1 vreg fb vss rppd w=1.0u l=289.921u b=0
xrd2 fb fm vss rppd w=1.0u l=289.921u b=0
xrd3 fm fm2 vss rppd w=1.0u l=289.921u b=0
xrd4 fm2 vss vss rppd w=1.0u l=289.921u b=0
* input pair with source degeneration, resistor tail
xm1 nt fb s1 vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm2 o vref s2 vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrs1 s1 tl vss rppd w=1.0u l=38.421u b=0
xrs2 s2 tl vss rppd w=1.0u l=38.421u b=0
xrt tl vss vss rppd w=1.0u l=34.552u b=0
* vdd-referenced load with cascodes
xm3 c1 nt vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm5 nt tcas c1 vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm4 c2 nt vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm6 o tcas c2 vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* Miller capacitance through the cascode node c2
xcc vreg c2 cap_cmim w=25.82u l=25.82u m=2
* pass device and output capacitor
xmp vreg o vdd vdd sg13_lv_pmos w=1000u l=0.5u ng=100 as=193p ad=190p ps=1059u pd=1038u
xco vreg vss cap_cmim w=29.88u l=29.88u m=112
* wire estimates
cwo o vss 10f
cwv vreg vss 20f
.ends reg
