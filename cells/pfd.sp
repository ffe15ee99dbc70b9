.subckt pfd ref fdiv rst up upb dn dnb vdd vss

* flip-flop on ref
* ua is the state: armed while ref is low, cleared by clr, and left floating
* while ref is high, so a clear then holds until ref falls
xmu1p0 u1_0 clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu1p1 ua ref u1_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu1n0 ua clr vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* uqb = not(ua and (ref or uq)): uq holds the set state after ref falls, so
* up lasts from ref's edge until the clear, whatever ref's duty. the uq-gated
* devices only hold a settled state and are kept small
xmu2n0 u2_0 ua vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmu2n1 uqb ref u2_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmu2n2 uqb uq u2_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu2p0 uqb ua vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xmu2p1 u2_1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2p2 uqb uq u2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* flip-flop on fdiv, the same; fdiv is high for one vco period only
xmd1p0 d1_0 clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1p1 da fdiv d1_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1n0 da clr vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmd2n0 d2_0 da vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmd2n1 dqb fdiv d2_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmd2n2 dqb dq d2_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2p0 dqb da vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xmd2p1 d2_1 fdiv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2p2 dqb dq d2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset: and-or with rst, rc delay, squarer
xmr1n0 r1_0 uq vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmr1n1 both_b dq r1_0 vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmr1n2 both_b rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1p0 r1_1 uq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr1p1 r1_1 dq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr1p2 both_b rst r1_1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* rppd and mim set half the delay or more, since their product spreads less
* over corners than gate delay does. 23.4 um with the drawn pump, whose lighter
* input lines let the outputs rise sooner and lengthen the pulse by 20 ps at slow
xrd both_b late_b vss rppd w=1u l=23.4u b=0
xcd late_b vss cap_cmim w=3.6u l=3.6u
* ratioed squarer: its pull-up is on for the whole delay, so clr rises only
* when late_b has fallen near the nmos threshold; that threshold is a larger
* share of the supply at the slow corners, which shortens the rc part where
* the gates are slowest. the pull-up is still wide, because the rise of clr is
* gate delay, which doubles from the fast to the slow corner
xmr2n clr late_b vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr2m clr both_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2p clr both_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* state inverters
* the latch and reset-gate devices are wide so that gate delay, which doubles
* from fast to slow, stays a small share of the reset pulse after extraction
* uq feeds only the reset gate and the latch, so the reset loop stays light;
* its strong pull-up shortens the set side of that loop
xmuan uq uqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmuap uq uqb vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xmdan dq dqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdap dq dqb vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* outputs
* each pair comes from uqb or dqb in one stage, an inverter for up and a pass
* gate of matching delay for upb, so the pair changes together. both drive the
* pump's gate buffers, about 25 fF, and must give whole pulses at 0.2 ns leads
xmubn up uqb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmubp up uqb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmutn upb vdd uqb vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmutp upb vss uqb vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdbn dn dqb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdbp dn dqb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdtn dnb vdd dqb vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmdtp dnb vss dqb vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends pfd
