pfd_reset: reset pulse of the PFD with coincident reference and divider edges, the pump as its load

.include bias.inc

vsup vdd 0 {vdd}
xb ibias_reg ibias_cp vdd bench_bias
rreg ibias_reg 0 50k

* ref at half duty, fdiv high for one vco period, both rising together
vref refi 0 pulse(0 {vdd} 100n 80p 80p 49.92n 100n)
vdiv fdivi 0 pulse(0 {vdd} 100n 80p 80p 2.4n 100n)
vrst rsti 0 pwl(0 {vdd} 50n {vdd} 50.08n 0)
rref refi ref 50
rdiv fdivi fdiv 50
rrst rsti rst 50
rnar 0 narrow 50
vctl ctl 0 0.5

xpfd ref fdiv rst up upb dn dnb vdd 0 pfd
xbias ibias_cp ctl narrow vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xpump up upb dn dnb narrow vbp vbpc vbn vbnc vrep ctl vdd 0 cp

.control
save up dn vdd
tran 0.1n 320n
let mid = vecmax(v(vdd)) / 2
meas tran up_width trig v(up) val=$&mid rise=2 targ v(up) val=$&mid fall=2
meas tran dn_width trig v(dn) val=$&mid rise=2 targ v(dn) val=$&mid fall=2
let up_ps = up_width * 1e12
let dn_ps = dn_width * 1e12
echo "reset_ps = $&up_ps"
echo "reset_ps = $&dn_ps"
.endc
.end
