.subckt div fin rst p4 p3 p2 p1 p0 fdiv vdd vss

* five 2/3 cells, the first at fin
x0 fin p0 mod1 rst f1 mod0 vdd vss div23
x1 f1 p1 mod2 rst f2 mod1 vdd vss div23
x2 f2 p2 mod3 rst f3 mod2 vdd vss div23
x3 f3 p3 mod4 rst f4 mod3 vdd vss div23
x4 f4 p4 vdd rst f5 mod4 vdd vss div23

* output buffer
* fdiv is the first cell's modout, high for one fin period; its falling edge
* comes right after that cell has sampled p0
xmo1p fdivb mod0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo1n fdivb mod0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmo2p fdiv fdivb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmo2n fdiv fdivb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* estimated wire loads
cwrst rst vss 10f
cwf1 f1 vss 2f
cwf2 f2 vss 2f
cwf3 f3 vss 2f
cwf4 f4 vss 2f
cwm1 mod1 vss 2f
cwm2 mod2 vss 2f
cwm3 mod3 vss 2f
cwm4 mod4 vss 2f
cwfdiv fdiv vss 5f

.ends div
