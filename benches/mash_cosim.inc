.subckt mash_cosim fdiv rst p4 p3 p2 p1 p0 vddd vss

* clock and reset into the digital domain
abridge [fdiv rst] [clk rst_d] mash_adc
ainvert rst_d rst_n mash_inv
ahigh hi mash_high
alow lo mash_low

* modulator, nint 40, frac 314573, seed 524288
* d_cosim takes each input vector from its msb down: clk, rst_n, nint, frac, then seed
amash [clk rst_n hi lo hi lo lo lo
+ lo hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo hi
+ hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo]
+ [d4 d3 d2 d1 d0] mash

* kit inverters on vddd drive the divider's p pins, from the inverted word
ainv4 d4 e4 mash_inv
ainv3 d3 e3 mash_inv
ainv2 d2 e2 mash_inv
ainv1 d1 e1 mash_inv
ainv0 d0 e0 mash_inv
abuffer [e4 e3 e2 e1 e0] [a4 a3 a2 a1 a0] mash_dac
xb4 p4 a4 vddd vss sg13g2_inv_1
xb3 p3 a3 vddd vss sg13g2_inv_1
xb2 p2 a2 vddd vss sg13g2_inv_1
xb1 p1 a1 vddd vss sg13g2_inv_1
xb0 p0 a0 vddd vss sg13g2_inv_1

.model mash_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=20p fall_delay=20p)
.model mash_inv d_inverter(rise_delay=20p fall_delay=20p)
.model mash_high d_pullup(load=0)
.model mash_low d_pulldown(load=0)
.model mash_dac dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=50p t_fall=50p)

.ends mash_cosim
