bias_pins: the bias pins' voltages and the headroom left to their sources

.include bias.inc

* supply ramp, every node from 0 V, since a failed op point would pass
* silently into a transient one
vdd vdd 0 pwl(0 0 1u {vdd})
* reset released at 3 us, as in startup
vrst rst 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0)
xb source_reg source_cp vdd bench_bias
vsense_reg source_reg ibias_reg 0
vsense_cp source_cp ibias_cp 0

* regulator, loaded with about the ring's 1 mA
xreg ibias_reg rst vreg vdd 0 reg
xload vreg 0 0 rppd w=4u l=12u b=0

* pump bias with the pump as its load, wide setting, pump idle, vctrl held
vctl ctli 0 0.5
rctl ctli vctrl 50
xcp_bias ibias_cp vctrl 0 vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xcp 0 vdd 0 vdd 0 vbp vbpc vbn vbnc vrep vctrl vdd 0 cp

.control
save v(vdd) v(ibias_reg) v(ibias_cp) v(vreg) i(vsense_reg) i(vsense_cp)
tran 10n 16u uic

* pins after the start, and their drift over the last 3 us
meas tran vdd_v avg v(vdd) from=13u to=16u
meas tran ibias_reg_v avg v(ibias_reg) from=13u to=16u
meas tran ibias_cp_v avg v(ibias_cp) from=13u to=16u
meas tran ibias_reg_early_v avg v(ibias_reg) from=10u to=13u
meas tran ibias_cp_early_v avg v(ibias_cp) from=10u to=13u
meas tran vreg_v avg v(vreg) from=13u to=16u
meas tran ibias_reg_a avg i(vsense_reg) from=13u to=16u
meas tran ibias_cp_a avg i(vsense_cp) from=13u to=16u

let headroom_reg_v = vdd_v - ibias_reg_v
let headroom_cp_v = vdd_v - ibias_cp_v
let drift_reg_mv = abs(ibias_reg_v - ibias_reg_early_v) * 1000
let drift_cp_mv = abs(ibias_cp_v - ibias_cp_early_v) * 1000
let ibias_reg_ua = ibias_reg_a * 1e6
let ibias_cp_ua = ibias_cp_a * 1e6
echo "headroom_reg_v = $&headroom_reg_v"
echo "headroom_cp_v = $&headroom_cp_v"
echo "ibias_reg_ua = $&ibias_reg_ua"
echo "ibias_cp_ua = $&ibias_cp_ua"
echo "drift_reg_mv = $&drift_reg_mv"
echo "drift_cp_mv = $&drift_cp_mv"
.endc
.end
