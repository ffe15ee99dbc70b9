* bench bias generator: a bandgap over a kit rppd, mirrored into both pins,
* so each current follows 260 ohm / rsh_rppd of the corner as the soc's would
.subckt bench_bias ibias_reg ibias_cp vdd
vbg nbg 0 1.0
xref nbg nsense 0 rppd w=1u l=100u b=0
vsense nsense 0 0
freg vdd ibias_reg vsense 0.2567
fcp vdd ibias_cp vsense 0.1279
* mirror output resistance
rreg vdd ibias_reg 20meg
rcp vdd ibias_cp 20meg
.ends bench_bias
