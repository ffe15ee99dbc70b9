.subckt vco vctrl band1 band0 vreg out_p vss
* reference, about 17 uA: i(xmx) = vgs(xmd) / r0 - (vreg - vgs) / rn
* the starving current is vgs/r rather than proportional to vreg, because at a
* fixed bias this ring's frequency barely moves with vreg; xrn trims the rest
xr0 x vss vss rppd w=1.0u l=61.637u b=0
xrn vreg x vss rppd w=1.0u l=289.921u b=0
xmx x gp vreg vreg sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
xmpd vr gp vreg vreg sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmd vr vr vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* start-up: a weak long pmos keeps xmd conducting, about 0.4 uA
xmsu vr vss vreg vreg sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* amplifier: nmos pair at about 0.39 V, pmos mirror, output gp (dominant pole on xcgp)
xma la x st vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmb gp vr st vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrt st vss vss rppd w=1.0u l=173.845u b=0
xmla la la vreg vreg sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlb gp la vreg vreg sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcgp vreg gp vreg vreg sg13_lv_pmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* vctrl V-to-I: slope 1/(xrc + 1/gm), floor current from xmi0
xmc pc vctrl sc vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrc sc vss vss rppd w=1.0u l=235.752u b=0
xmi0 sc vr vss vss sg13_lv_nmos w=0.75u l=1u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmpc pc pc vreg vreg sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* summing mirrors into the nmos diode g (ratio 2:1 from gp, about 2:1 from pc)
xms1 g gp vreg vreg sg13_lv_pmos w=52.3u l=1u ng=4 as=13.86p ad=9.937p ps=80.57u pd=53.82u
xms2 g pc vreg vreg sg13_lv_pmos w=33.4u l=1u ng=4 as=8.851p ad=6.346p ps=52.22u pd=34.92u
xmnd g g vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* band fingers: band0 adds about 12 % of the summed current, band1 about 23 %
xms1b0 f10 gp vreg vreg sg13_lv_pmos w=6.1u l=1u ng=1 as=2.074p ad=2.074p ps=12.88u pd=12.88u
xms2b0 f20 pc vreg vreg sg13_lv_pmos w=3.9u l=1u ng=1 as=1.326p ad=1.326p ps=8.48u pd=8.48u
xms1b1 f11 gp vreg vreg sg13_lv_pmos w=12.2u l=1u ng=1 as=4.148p ad=4.148p ps=25.08u pd=25.08u
xms2b1 f21 pc vreg vreg sg13_lv_pmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
xsw10 g bb0 f10 vreg sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsw20 g bb0 f20 vreg sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsw11 g bb1 f11 vreg sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsw21 g bb1 f21 vreg sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* band bit inverters on vreg (1.2 V inputs: the pmos is off at 1.2 V, no static current)
xib0n bb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib0p bb0 band0 vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib1n bb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib1p bb1 band1 vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* g is filtered by xcg; pmos starving bias pb from xm3/xm4
xcg g vss cap_cmim w=25.82u l=25.82u m=2
xm3 pb g vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm4 pb pb vreg vreg sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* ring: starving pmos (gate pb, 1:15 of xm4), inverter, starving nmos (gate g, 1:16.7 of xmnd).
* Inverters are short and wide so that the starving devices set the slew; about 0.75 mA at 403 MHz.
xps0 a0 pb vreg vreg sg13_lv_pmos w=180u l=0.5u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u
xpi0 n1 out_p a0 vreg sg13_lv_pmos w=150u l=0.25u ng=8 as=34.13p ad=28.5p ps=191.1u pd=153u
xni0 n1 out_p b0 vss sg13_lv_nmos w=70u l=0.25u ng=4 as=18.55p ad=13.3p ps=107.1u pd=71.52u
xns0 b0 g vss vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xps1 a1 pb vreg vreg sg13_lv_pmos w=180u l=0.5u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u
xpi1 n2 n1 a1 vreg sg13_lv_pmos w=150u l=0.25u ng=8 as=34.13p ad=28.5p ps=191.1u pd=153u
xni1 n2 n1 b1 vss sg13_lv_nmos w=70u l=0.25u ng=4 as=18.55p ad=13.3p ps=107.1u pd=71.52u
xns1 b1 g vss vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xps2 a2 pb vreg vreg sg13_lv_pmos w=180u l=0.5u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u
xpi2 out_p n2 a2 vreg sg13_lv_pmos w=150u l=0.25u ng=8 as=34.13p ad=28.5p ps=191.1u pd=153u
xni2 out_p n2 b2 vss sg13_lv_nmos w=70u l=0.25u ng=4 as=18.55p ad=13.3p ps=107.1u pd=71.52u
xns2 b2 g vss vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* wire estimates on the ring nodes (out_p also carries the route to lvlup)
cw0 n1 vss 3f
cw1 n2 vss 3f
cw2 out_p vss 8f
cwg g vss 5f
cwp pb vss 5f
.ends vco
