.subckt curlo ref rst narrow band1 band0 p4 p3 p2 p1 p0 ibias_reg ibias_cp fdiv out vdd vss
xpfd ref fdiv rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb narrow vbp vbpc vbn vbnc vrep vctrl vdd vss cp
xbias ibias_cp vctrl narrow vbp vbpc vbn vbnc vrep vdd vss cp_bias
xlpf vctrl narrow rst vreg vdd vss lpf
xreg ibias_reg rst vreg vdd vss reg
xvco vctrl band1 band0 vreg ring ringq vss vco
xlvl ring ringq out vdd vss lvlup
xdiv out rst p4 p3 p2 p1 p0 fdiv vdd vss div

* wire loads between blocks
cw1 up vss 10f
cw2 upb vss 10f
cw3 dn vss 10f
cw4 dnb vss 10f
cw5 vctrl vss 40f
cw6 vrep vss 30f
cw7 vbp vss 20f
cw8 vbn vss 20f
cw9 vreg vss 20f
cw10 ring vss 5f
cw11 ringq vss 5f
cw12 out vss 10f
cw13 fdiv vss 10f
.ends curlo
