# Crossed corners

The four locked corners pair slow transistors with low supply and slow
passives, and fast transistors with high supply, cold and fast passives. The
specification's ranges (1.08 to 1.32 V, -20 to 85 C, each process and each
passive corner) also allow the crossings below. Each block's shortest bench
was run once at each of them with `signoff sim` on the configurations in
`signoff/crossed/`, outside CI, on the circuit of the second issue (the drawn
pfd, cp, cp_bias and lpf extracted, the rest schematic). The bias pins follow
260 Ω / rsh_rppd of each corner, as in every bench.

| Corner | MOS | Supply | Temperature | rppd, MIM |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -20 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_fastrc | ss | 1.08 V | 85 C | bcs |
| fast_slowrc | ff | 1.32 V | -20 C | wcs |

| Block | Bench, figure | Limit | slow_cold_high | fast_hot_low | slow_fastrc | fast_slowrc |
|---|---|---|---|---|---|---|
| pfd | `pfd`, reset pulse over every lead | 200-400 ps | 297-310 ps | 259-270 ps | 317-336 ps | 267-275 ps |
| pfd | `pfd`, up/dn width difference at zero lead | at most 10 ps | 1.8 ps | 2.3 ps | 4.2 ps | 0.7 ps |
| pfd | `pfd`, leads of the wrong charge sign | 0 | 0 | 0 | 0 | 1 (-0.1 ns) |
| cp, cp_bias | `cp_dc`, up/down mismatch | at most 4 % | 0.025 % | 0.168 % | 0.069 % | 0.023 % |
| cp, cp_bias | `cp_dc`, narrow/wide ratio | 0.09-0.11 | 0.1000 | 0.1001 | 0.1000 | 0.1000 |
| cp, cp_bias | `cp_pulse`, gain mismatch | at most 4 % | 32.8 % | 35.2 % | not run | not run |
| cp_bias, lpf | `cp_loop`, phase margin | at least 45° | 71.5° | 69.1° | 69.2° | 71.2° |
| vco, reg, lvlup | `vco_push`, pushing | at most 20 MHz/V | 7.2 | 8.7 | 9.7 | 6.8 |
| vco | `vco_push`, band and its frequency at vctrl 0.5 V | 403 MHz in 0.4-0.6 V | 3, 398.6 MHz | 0, 423.1 MHz | 0, 395.6 MHz | 2, 394.5 MHz |
| reg | `reg_loop`, phase margin over the bands | at least 45° | 45.1° | 63.4° | 62.8° | 51.1° |
| vco | `vco_ref_loop`, phase margin | at least 45° | 57.0° | 62.0° | 59.8° | 57.3° |
| div23, div | `div_cosim`, divide errors in 28 periods at 40.3 | 0 | 0 | 0 | not run | not run |

What failed, and what stands in `signoff/pending`:

- At fast_hot_low the lowest band gives 423.1 MHz at vctrl = 0.5 V, so the
  loop needs vctrl below 0.4 V (about 0.38 V at the 170 MHz/V measured at the
  locked corners, an estimate). That is inside the pump's 0.3 to 0.7 V range
  but outside the ring's design window (`crossed_vco_band`).
- At slow_cold_high the regulator's phase margin is 45.1°, on the row's limit
  and 10° under the 55° design target (`crossed_reg_margin`).
- At fast_slowrc the pump's switching charge at zero lead (+3.1 fC) moves the
  sign change of the net charge to about -0.12 ns, a static phase offset,
  which the PFD bench counts at the -0.1 ns lead. The row is kept at 0.1 ns.
- The extracted pump misses the gain-mismatch row here as at the locked
  corners (`cp:spec:cp_gain_mismatch`); those runs were stopped after two
  corners.
- The divider's dynamic nodes held at fast_hot_low, the crossing the plan
  names for them, and the modulator's p settled within 0.11 ns of fdiv's fall.
