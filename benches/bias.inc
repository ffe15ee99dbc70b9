* bench bias generator: a bandgap over a kit rppd, mirrored into both pins by
* kit pmos from vdd, so each current follows 260 ohm / rsh_rppd of the corner
* as the soc's would and each pin sees a real source's compliance
.subckt bench_bias ibias_reg ibias_cp vdd
vbg nbg 0 1.0
xref nbg nsense 0 rppd w=1u l=100u b=0
vsense nsense 0 0
freg dreg 0 vsense 0.2567
fcp dcp 0 vsense 0.1279

* pin mirrors, long so that the pin current barely moves with vdd
xpdr dreg dreg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpor ibias_reg dreg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpdc dcp dcp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpoc ibias_cp dcp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_bias
