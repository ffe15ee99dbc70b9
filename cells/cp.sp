.subckt cp up upb dn dnb narrow vbp vbpc vbn vbnc vrep out vdd vss

* setting decode
xmi1 wide narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2 wide narrow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gates of legs 1-9
xmpcs vbpc_wide wide vbpc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpcp vbpc_wide wide vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmncs vbnc_wide wide vbnc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmncp vbnc_wide narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* leg 0
xmp1_0 pa0 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_0 pu0 vbpc pa0 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmpo_0 out upb pu0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd_0 vrep up pu0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmno_0 out dn pd0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd_0 vrep dnb pd0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2_0 pd0 vbnc na0 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_0 na0 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* legs 1-9
* each keeps its own source and cascode, so that its mismatch is drawn apart
* from the others; the drains join and share one switch pair per side
xmp1_1 pa1 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_1 pug vbpc_wide pa1 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1_2 pa2 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_2 pug vbpc_wide pa2 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1_3 pa3 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_3 pug vbpc_wide pa3 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1_4 pa4 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_4 pug vbpc_wide pa4 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1_5 pa5 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_5 pug vbpc_wide pa5 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1_6 pa6 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_6 pug vbpc_wide pa6 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1_7 pa7 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_7 pug vbpc_wide pa7 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1_8 pa8 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_8 pug vbpc_wide pa8 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1_9 pa9 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_9 pug vbpc_wide pa9 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmn2_1 pdg vbnc_wide na1 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_1 na1 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2_2 pdg vbnc_wide na2 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_2 na2 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2_3 pdg vbnc_wide na3 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_3 na3 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2_4 pdg vbnc_wide na4 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_4 na4 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2_5 pdg vbnc_wide na5 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_5 na5 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2_6 pdg vbnc_wide na6 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_6 na6 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2_7 pdg vbnc_wide na7 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_7 na7 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2_8 pdg vbnc_wide na8 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_8 na8 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2_9 pdg vbnc_wide na9 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_9 na9 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* shared switches, nine times leg 0's in fingers of 9 um
xmpo_g out upbg pug vdd sg13_lv_pmos w=36u l=0.13u ng=4 as=12.24p ad=12.24p ps=74.72u pd=74.72u
xmpd_g vrep up pug vdd sg13_lv_pmos w=36u l=0.13u ng=4 as=12.24p ad=12.24p ps=74.72u pd=74.72u
xmno_g out dng pdg vss sg13_lv_nmos w=18u l=0.13u ng=2 as=6.12p ad=6.12p ps=37.36u pd=37.36u
xmnd_g vrep dnb pdg vss sg13_lv_nmos w=18u l=0.13u ng=2 as=6.12p ad=6.12p ps=37.36u pd=37.36u

* out switch drive, held off in the narrow setting
* the pass gates are wide because each drives a nine-fold switch gate
xmtun upbg wide upb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtup upbg narrow upb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkup upbg wide vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtdn dng wide dn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtdp dng narrow dn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkdn dng narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* the dump switches still follow up and dnb in the narrow setting, so these
* park the shared drains on vrep: the off cascodes' leakage then never
* builds a voltage across the out switches
xmkpu pug narrow vrep vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkpd pdg narrow vrep vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cwd wide vss 2f
cvpw vbpc_wide vss 10f
cvnw vbnc_wide vss 10f
cu0 pu0 vss 2f
cd0 pd0 vss 2f
cug pug vss 10f
cdg pdg vss 10f
cupbg upbg vss 5f
cdng dng vss 5f
cout out vss 20f
cvrep vrep vss 20f
.ends cp
