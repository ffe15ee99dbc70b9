.subckt vco vctrl band1 band0 vreg out_p out_q vss
* fixed reference: the amplifier holds x at vgs(xmd), so i(xmx) = vgs(xmd) / r0,
* about 25 uA; ss raises vgs as wcs raises rppd, so it holds over the corners
xr0 x vss vss rppd w=1.0u l=61.637u b=0
xmx x gp vreg vreg sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
xmpd vr gp vreg vreg sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmd vr vr vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* start-up: a weak long pmos keeps xmd conducting, about 0.4 uA
xmsu vr vss vreg vreg sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference amplifier, dominant pole on xcgp
xma la x st vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmb gp vr st vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrt st vss vss rppd w=1.0u l=173.845u b=0
xmla la la vreg vreg sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlb gp la vreg vreg sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcgp vreg gp cap_cmim w=14u l=14u m=1

* floor current, a copy of xmd summed into the source's reference
xmf ps vr vss vss sg13_lv_nmos w=3.55u l=1u ng=1 as=1.207p ad=1.207p ps=7.78u pd=7.78u

* vctrl V-to-I, wide and long so that it stays conducting at slow_cold
xmc ps vctrl sc vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.7p ad=15.2p ps=114.4u pd=83.04u
xrc sc vss vss rppd w=1.0u l=238u b=0

* rail source: low-voltage cascode mirror from vreg into the ring's own rail
xmr pr ps vreg vreg sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmrc ps pc pr vreg sg13_lv_pmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms ns ps vreg vreg sg13_lv_pmos w=455u l=0.5u ng=91 as=77.35p ad=77.35p ps=610u pd=610u
xmsc rail pc ns vreg sg13_lv_pmos w=455u l=0.25u ng=91 as=77.35p ad=77.35p ps=610u pd=610u
* band legs add 12 % and 24 % of the base leg, so kvco is the same in every band.
* a leg's gate is passed from ps by an nmos driven by the 1.2 V band pin, or
* pulled to vreg by a pmos that the same pin shuts off above vreg
xsn0 g0 band0 ps vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp0 g0 band0 vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms0 ns0 g0 vreg vreg sg13_lv_pmos w=55u l=0.5u ng=11 as=9.35p ad=9.35p ps=74.8u pd=74.8u
xmsc0 rail pc ns0 vreg sg13_lv_pmos w=55u l=0.25u ng=11 as=9.35p ad=9.35p ps=74.8u pd=74.8u
xsn1 g1 band1 ps vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp1 g1 band1 vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1 ns1 g1 vreg vreg sg13_lv_pmos w=110u l=0.5u ng=22 as=18.7p ad=18.7p ps=149.6u pd=149.6u
xmsc1 rail pc ns1 vreg sg13_lv_pmos w=110u l=0.25u ng=22 as=18.7p ad=18.7p ps=149.6u pd=149.6u

* cascode gate: a diode of a fifth the density sits about 0.1 V below ps
xmpc pc pc vreg vreg sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpcn pc vr vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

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
