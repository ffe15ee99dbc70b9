* selup 1 turns the up side on and 0 the down side, selnar 1 sets narrow
vsup vdd 0 {vdd}
xb ibias_reg ibias_cp vdd bench_bias
rreg ibias_reg 0 50k
vselup selup 0 1
vselnar selnar 0 0
bup upi 0 v = v(vdd) * v(selup)
bupb upbi 0 v = v(vdd) * (1 - v(selup))
bdn dni 0 v = v(vdd) * (1 - v(selup))
bdnb dnbi 0 v = v(vdd) * v(selup)
bnar nari 0 v = v(vdd) * v(selnar)
rup upi up 50
rupb upbi upb 50
rdn dni dn 50
rdnb dnbi dnb 50
rnar nari narrow 50
