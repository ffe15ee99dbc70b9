.subckt lvlup in_p in_q out vdd vss
* current-mirror shifter: in_p's nmos sets a current that the pmos mirror copies
* into nb, and in_q's nmos pulls nb down. both pull-up and pull-down follow the
* ring's own swing, so nothing has to overpower a pmos driven by the whole
* supply, as a cross-coupled pair must. nb rises when in_q falls and falls when
* in_q rises, so the output has the ring's duty
* l = 0.5 um: the kit's halo makes it conduct more per um than 0.25 um below 0.45 V
xm1 na in_p vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 na na vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xp2 nb na vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* twice the mirrored current, for the sixth of a period when both phases are high
xm2 nb in_q vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* two inverters square nb's mirrored rise before the divider's first cell and the wire
xan nc nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xap nc nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn out nc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp out nc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
cwa na vss 1f
cwb nb vss 1f
cwc nc vss 1f
cwo out vss 2f
.ends lvlup
