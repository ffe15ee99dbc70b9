.subckt vco vctrl band1 band0 vreg out_p out_q vss
* fixed reference: the amplifier holds x at vgs(xmd), so i(xmx) = vgs(xmd) / r0,
* about 20 uA; ss raises vgs as wcs raises rppd, so it holds over the corners.
* xmd is long so that its copies keep their ratio with the drain voltage
xr0 x vss vss rppd w=1.0u l=61.637u b=0
xmx x gp vreg vreg sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
xmpd vr gp vreg vreg sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmd vr vr vss vss sg13_lv_nmos w=9u l=6u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* start-up: while x is low, sn is high and xsu pulls gp down; once running
* nothing of it reaches the reference, whose current would follow vreg
xsup sn vss vreg vreg sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsin sn x vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsu gp sn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference amplifier, dominant pole on xcgp
xma la x st vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmb gp vr st vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrt st vss vss rppd w=1.0u l=173.845u b=0
xmla la la vreg vreg sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlb gp la vreg vreg sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcgp vreg gp cap_cmim w=14u l=14u m=1

* floor current, a copy of xmd. it is sunk through xmc, so its drain sits on
* sc, which the loop holds, rather than on ps, which follows vreg
* the reference falls about 0.19 % per kelvin and the floor with it, which cancels most
* of the ring's own rise with temperature; a new floor must keep that slope
xmf sc vr vss vss sg13_lv_nmos w=176u l=6u ng=18 as=41.4p ad=38.8p ps=258u pd=234u

* vctrl V-to-I, wide so that sc leaves xmf in saturation at slow_cold
xmc ps vctrl sc vss sg13_lv_nmos w=480u l=0.5u ng=48 as=105.4p ad=91.2p ps=660.8u pd=498.2u
xrc sc vss vss rppd w=1.0u l=166.5u b=0

* rail source: low-voltage cascode mirror from vreg into the ring's own rail.
* the reference carries 100 uA: capacitance from ps to ground lets ps lag vreg
* at 2 MHz by about wC/gm of the diode, and a larger current keeps that small
xmr pr ps vreg vreg sg13_lv_pmos w=160u l=0.5u ng=32 as=35.36p ad=27.2p ps=232.3u pd=164.5u
xmrc ps pc pr vreg sg13_lv_pmos w=160u l=0.25u ng=32 as=35.36p ad=27.2p ps=232.3u pd=164.5u
xms ns ps vreg vreg sg13_lv_pmos w=1675u l=0.5u ng=335 as=284.8p ad=284.8p ps=2245u pd=2245u
xmsc rail pc ns vreg sg13_lv_pmos w=1365u l=0.25u ng=273 as=232.05p ad=232.05p ps=1830u pd=1830u
* band legs add 12 % and 24 % of the base leg, so kvco is the same in every band.
* a leg's gate is passed from ps by an nmos driven by the 1.2 V band pin, or
* pulled to vreg by a pmos that the same pin shuts off above vreg
xsn0 g0 band0 ps vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp0 g0 band0 vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms0 ns0 g0 vreg vreg sg13_lv_pmos w=200u l=0.5u ng=40 as=34p ad=34p ps=272u pd=272u
xmsc0 rail pc ns0 vreg sg13_lv_pmos w=165u l=0.25u ng=33 as=28.05p ad=28.05p ps=224.4u pd=224.4u
xsn1 g1 band1 ps vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp1 g1 band1 vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1 ns1 g1 vreg vreg sg13_lv_pmos w=400u l=0.5u ng=80 as=68p ad=68p ps=544u pd=544u
xmsc1 rail pc ns1 vreg sg13_lv_pmos w=330u l=0.25u ng=66 as=56.1p ad=56.1p ps=448.8u pd=448.8u

* cascode gate: a diode at about ten times the density sits below ps. the
* capacitor holds pc to vreg at ripple frequencies against the cascodes' gate
* to rail capacitance, which would otherwise move ns and the source's current
xmpc pc pc vreg vreg sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpcn pc vr vss vss sg13_lv_nmos w=9u l=6u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xcpc pc vreg cap_cmim w=30u l=30u m=4

* ring rail decoupling
xcr rail vss cap_cmim w=30u l=30u m=16

* ring: inverters on the rail. the nodes carry only the inverters' own gates and
* junctions, because a cmim load would add its 10 % corner to the frequency
xn0 out_q out_p vss vss sg13_lv_nmos w=140u l=0.25u ng=28 as=23.8p ad=23.8p ps=308u pd=308u
xp0 out_q out_p rail rail sg13_lv_pmos w=560u l=0.13u ng=112 as=95.2p ad=95.2p ps=1232u pd=1232u
xn1 n2 out_q vss vss sg13_lv_nmos w=140u l=0.25u ng=28 as=23.8p ad=23.8p ps=308u pd=308u
xp1 n2 out_q rail rail sg13_lv_pmos w=560u l=0.13u ng=112 as=95.2p ad=95.2p ps=1232u pd=1232u
xn2 out_p n2 vss vss sg13_lv_nmos w=140u l=0.25u ng=28 as=23.8p ad=23.8p ps=308u pd=308u
xp2 out_p n2 rail rail sg13_lv_pmos w=560u l=0.13u ng=112 as=95.2p ad=95.2p ps=1232u pd=1232u

* wire estimates
cw0 out_q vss 5f
cw1 n2 vss 3f
cw2 out_p vss 5f
cwr rail vss 20f
cwp ps vss 10f
cwc pc vss 10f
.ends vco
