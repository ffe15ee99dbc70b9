startup: regulator, pump bias and vco from a supply ramp, every node from 0 V

.include bias.inc

* supply ramp, and reset released at 3 us, about where vreg reaches its 2 % band
vdd vdd 0 pwl(0 0 1u {vdd})
vrst rst_source 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0)
rrst rst_source rst 1k
xbias ibias_reg ibias_source vdd bench_bias
vsense ibias_source ibias_cp 0

* the analog core of the macro, wide setting, pump idle
xreg ibias_reg rst vreg vdd 0 reg
xcp_bias ibias_cp vctrl 0 vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xcp 0 vdd 0 vdd 0 vbp vbpc vbn vbnc vrep vctrl vdd 0 cp
xlpf vctrl 0 rst vreg vdd 0 lpf
xvco vctrl 0 vdd vreg ring ringq 0 vco
xlvl ring ringq out vdd 0 lvlup
* divider input and wire
cout out 0 25f

* sense leg: a copy of leg 0's up half on the same lines, its out switch on
* into 0.5 V. up is the current that a collapsed servo would lose, and the
* servo holds down to it
xsp1 sa vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xsp2 su vbpc sa vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xspo up_out 0 su vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
csa sa 0 2f
csu su 0 2f
vup up_out 0 0.5

.control
save v(vreg) v(out) v(vctrl) i(vup) i(vsense)
tran 250p 6u uic
wrdata startup.data v(vreg) v(out) v(vctrl) i(vup) i(vsense)
.endc
.end
