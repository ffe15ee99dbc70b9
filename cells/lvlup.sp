.subckt lvlup in vreg out vdd vss
* single-input latch: xm2 has its gate on vreg and its source on in, so it pulls
* nb low while in is low and shuts off as in rises; vreg carries no current
xm1 na in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 nb vreg in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 na nb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 nb na vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output inverter: divider's first cell and the output buffer, about 25 fF
xbn out na vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp out na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
cwa na vss 1f
cwb nb vss 1f
cwo out vss 2f
.ends lvlup
