* bench bias generator: a bandgap over a kit rppd, mirrored into both pins by
* kit pmos from vdd, so each current follows 260 ohm / rsh_rppd of the corner
* as the soc's would and each pin sees a real source's compliance
.subckt bench_bias ibias_reg ibias_cp vdd
vbg nbg 0 1.0
xref nbg nsense 0 rppd w=1u l=100u b=0
vsense nsense 0 0
freg dreg 0 vsense 0.2567
fcp dcp 0 vsense 0.1279

* pin mirrors, long and in weak inversion so that they stay saturated with
* 0.38 V across them at 1.08 V and the pin current barely moves with vdd
xpdr dreg dreg vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=4.4p ad=2.4p ps=28.8u pd=16u
xpor ibias_reg dreg vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=4.4p ad=2.4p ps=28.8u pd=16u
xpdc dcp dcp vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpoc ibias_cp dcp vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends bench_bias
