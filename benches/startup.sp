startup: regulator, pump bias and vco from a supply ramp, every node from 0 V

.include bias.inc

* supply ramp, and reset released at 3 us, about where vreg reaches its 2 % band
vdd vdd 0 pwl(0 0 1u {vdd})
vrst rst_source 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0)
rrst rst_source rst 1k
xbias ibias_reg ibias_source vdd bench_bias
vsense ibias_source ibias_cp 0

* the analog core of the macro, wide setting, pump idle
xreg ibias_reg vreg vdd 0 reg
xcp_bias ibias_cp vctrl 0 vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xcp 0 vdd 0 vdd 0 vbp vbpc vbn vbnc vrep vctrl vdd 0 cp
xlpf vctrl 0 rst vreg vdd 0 lpf
xvco vctrl 0 vdd vreg ring ringq 0 vco
xlvl ring ringq out vdd 0 lvlup
* divider input and wire
cout out 0 25f

* sense pump: one leg on the same bias, up, into 0.5 V; the servo holds down
* to up, and up is the current that a collapsed servo would lose. its dump
* side goes to a copy of vctrl, so that it does not load the real vrep
xup vdd 0 0 vdd vdd vbp vbpc vbn vbnc vrep_sense up_out vdd 0 cp
esense vrep_sense 0 vctrl 0 1
vup up_out 0 0.5

.control
save v(vreg) v(out) v(vctrl) i(vup) i(vsense)
tran 250p 6u uic
wrdata startup.data v(vreg) v(out) v(vctrl) i(vup) i(vsense)
.endc
.end
