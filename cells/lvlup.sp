.subckt lvlup in_p in_q out vdd vss
* cross-coupled shifter driven by two ring phases that are high together for a
* sixth of a period: nb rises when in_q falls and falls when in_q rises, so the
* output has the ring's duty. the pmos are weak so that a 0.5 V gate wins
xm1 na in_p vss vss sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2 nb in_q vss vss sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1 na nb vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 nb na vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* two inverters: nb rises through a weak pmos, so a small first stage squares
* the edge before the one that drives the divider's first cell and the wire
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
