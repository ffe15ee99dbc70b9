# Crossed corners

The four locked corners pair slow transistors with low supply and slow
passives, and fast transistors with high supply, cold and fast passives. The
specification's ranges (1.08 to 1.32 V, -20 to 85 C, each process and each
passive corner) also allow the crossings below. Each block's shortest bench
was run once at each of them with `signoff sim` on the configurations in
`signoff/crossed/`, outside CI, with the drawn pfd, cp, cp_bias and lpf
extracted and the rest schematic. The PFD, pump, bias and divider rows are
from commit b1dfe29 (the redrawn pump, the PFD's shorter reset resistor, the
22-MOS divider cell); the ring, regulator and level shifter rows are from
runs of commit 0ef1a0a, with the regulator's quieter first stage and
rst-bypassed reference filter; the ring and the level shifter have not changed
since the earlier runs. The bias pins follow
260 Ω / rsh_rppd of each corner, as in every bench.

| Corner | MOS | Supply | Temperature | rppd, MIM |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -20 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_fastrc | ss | 1.08 V | 85 C | bcs |
| fast_slowrc | ff | 1.32 V | -20 C | wcs |

| Block | Bench, figure | Limit | slow_cold_high | fast_hot_low | slow_fastrc | fast_slowrc |
|---|---|---|---|---|---|---|
| pfd | `pfd`, reset pulse over every lead | 200-400 ps | 301-309 ps | 264-274 ps | 335-350 ps | 264-270 ps |
| pfd | `pfd`, up/dn width difference at zero lead | at most 10 ps | 3.4 ps | 4.1 ps | 5.8 ps | 2.9 ps |
| pfd | `pfd`, leads of the wrong charge sign | 0 | 0 | 0 | 0 | 0 |
| cp, cp_bias | `cp_dc`, up/down mismatch | at most 4 % | 0.025 % | 0.168 % | 0.069 % | 0.023 % |
| cp, cp_bias | `cp_dc`, narrow/wide ratio | 0.09-0.11 | 0.1000 | 0.1001 | 0.1000 | 0.1000 |
| cp, cp_bias | `cp_pulse`, gain mismatch | at most 4 % | 2.08 % | 5.21 % (wide, 0.3 V) | 4.70 % (narrow, 0.3 V) | 2.92 % |
| cp_bias, lpf | `cp_loop`, phase margin | at least 45° | 71.7° | 69.3° | 69.4° | 71.4° |
| vco, reg, lvlup | `vco_push`, pushing | at most 20 MHz/V | 7.62 | 6.43 | 10.12 | 4.28 |
| reg | `vco_push`, vreg/vdd at 2 MHz | design -20 dB | -17.3 dB | -15.9 dB | -13.6 dB | -19.7 dB |
| vco | `vco_push`, band and its frequency at vctrl 0.5 V | 403 MHz in 0.4-0.6 V | 3, 398.6 MHz | 0, 423.1 MHz | 0, 395.6 MHz | 2, 394.5 MHz |
| reg | `reg_loop`, phase margin over the bands | at least 45° | 63.8° | 69.7° | 84.0° | 66.5° |
| vco | `vco_ref_loop`, phase margin | at least 45° | 57.0° | 62.0° | 59.8° | 57.3° |
| div23, div | `div_cosim`, divide errors in 28 periods at 40.3 | 0 | 0 | 0 | 0 | 0 |
| div23, div | `div_cosim`, divider current | at most 250 µA | 60.4 µA | 40.2 µA | 28.9 µA | 75.1 µA |

What failed, and what stands in `signoff/pending`:

- At fast_hot_low the lowest band gives 423.1 MHz at vctrl = 0.5 V, so the
  loop needs vctrl below 0.4 V (about 0.38 V at the 170 MHz/V measured at the
  locked corners, an estimate). That is inside the pump's 0.3 to 0.7 V range
  but outside the ring's design window (`crossed_vco_band`).
- At slow_cold_high the regulator's phase margin was 45.1°, 10° under the 55°
  design target. With the quieter first stage it is 63.8°, and every crossing
  is above 55°.
- vreg/vdd at 2 MHz stays above the -20 dB design figure at every crossing,
  as at the locked corners (`reg_psrr_2mhz`).
- The extracted pump misses the gain-mismatch row at fast_hot_low (5.21 %,
  wide, 0.3 V) and slow_fastrc (4.70 %, narrow, 0.3 V), the same mechanism as
  at slow (`cp:spec:cp_gain_mismatch`).
- At fast_slowrc the PFD bench counted one lead of the wrong charge sign
  (-0.1 ns) with the earlier pump, whose switching charge at zero lead was
  +3.1 fC. With the redrawn pump it is +1.3 fC and no lead has the wrong sign.
- The divider's dynamic nodes held at fast_hot_low, the crossing the plan
  names for them, and the modulator's p settled within 0.12 ns of fdiv's fall
  at every crossing. These divider figures are from the 22-MOS cell.
