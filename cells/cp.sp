.subckt cp up upb dn dnb narrow vbp vbpc vbn vbnc vrep out vdd vss

* setting decode
xmi1 wide narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2 wide narrow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* leg 0
xmp1_0 pa0 vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_0 pu0 vbpc pa0 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmpo_0 out po0 pu0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd_0 vrep pd0 pu0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmno_0 out no0 nd0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd_0 vrep nd0g nd0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2_0 nd0 vbnc na0 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_0 na0 vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* legs 1-9, one device of nine at each position
* m=9 keeps leg 0's fingers, so the ratio is exact by geometry and the kit
* draws the mismatch of nine legs in parallel
xmp1_g pag vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 m=9 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2_g pug vbpc pag vdd sg13_lv_pmos w=20u l=1u ng=2 m=9 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmpo_g out pog pug vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd_g vrep pdg pug vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmno_g out nog ndg vss sg13_lv_nmos w=2u l=0.13u ng=1 m=9 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd_g vrep ndgg ndg vss sg13_lv_nmos w=2u l=0.13u ng=1 m=9 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2_g ndg vbnc nag vss sg13_lv_nmos w=8u l=1u ng=1 m=9 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1_g nag vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 m=9 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* switch gate buffers, the same set on the up and the down side
* each pfd line drives leg 0's inverter and one small pre-inverter, which
* feeds the legs' gate of the other line's sense, so the pfd never sees the
* enable gates and its load does not change with the setting; in narrow the
* gates hold legs 1-9 dumping into vrep, where their up and down currents cancel
xbo0 up po0 vdd vss cp_inv
xbd0 upb pd0 vdd vss cp_inv
xbpo upb upg vdd vss cp_pre
xbpd up upbg vdd vss cp_pre
xbog upg wide pog vdd vss cp_nand
xbdg upbg narrow pdg vdd vss cp_nor
xbn0 dn nd0g vdd vss cp_inv
xbm0 dnb no0 vdd vss cp_inv
xbpn dnb dng vdd vss cp_pre
xbpm dn dnbg vdd vss cp_pre
xbng dng wide ndgg vdd vss cp_nand
xbmg dnbg narrow nog vdd vss cp_nor
.ends cp

* leg 0's switch driver, over three times what its gate needs: a faster leg 0
* lowers the drawn pump's gain mismatch at short leads in the narrow setting
.subckt cp_inv in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
xmp out in vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
.ends cp_inv

* the enable gates' driver, sized for their inputs without margin, since
* its gate loads the pfd line
.subckt cp_pre in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u
xmp out in vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.95p ad=0.95p ps=6.28u pd=6.28u
.ends cp_pre

* in next to the output, so the always-on enable device keeps the inner node
* at its rail while the legs switch. the series pair is 9 um, about twice the
* legs' need, since only the pre-inverter sees its gates and a faster pog
* lowers the drawn pump's gain mismatch at short leads
.subckt cp_nand in enable out vdd vss
xmn1 out in mid vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn2 mid enable vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmp1 out in vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmp2 out enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cp_nand

.subckt cp_nor in disable out vdd vss
xmp1 out in mid vdd sg13_lv_pmos w=14u l=0.13u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u
xmp2 mid disable vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u
xmn1 out in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn2 out disable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cp_nor
