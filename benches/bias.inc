* bench bias generator: a bandgap over a kit rppd, mirrored into both pins by
* kit pmos from vdd, so each current follows 260 ohm / rsh_rppd of the corner
* as the soc's would and each pin sees a real source's compliance
.subckt bench_bias ibias_reg ibias_cp vdd
vbg nbg 0 1.0
xref nbg nsense 0 rppd w=1u l=100u b=0
vsense nsense 0 0
freg dreg 0 vsense 0.2636
fregc dregc 0 vsense 0.2636
fcp dcp 0 vsense 0.1313
fcpc dcpc 0 vsense 0.1313

* cascoded pin mirrors in weak inversion. the cascode gate comes from a diode of
* a quarter the width, and the cascode is eight times shorter, which leaves the
* mirror about 0.15 V, so both stay saturated with 0.38 V across them at 1.08 V
xpdr dreg dreg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=4.4p ad=2.4p ps=28.8u pd=16u
xpdrc dregc dregc vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpor nr dreg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=4.4p ad=2.4p ps=28.8u pd=16u
xpcr ibias_reg dregc nr vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.4p ad=2.4p ps=28.8u pd=16u
xpdc dcp dcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpdcc dcpc dcpc vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpoc nc dcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpcc ibias_cp dcpc nc vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends bench_bias
