# Crossed corners

The four locked corners pair slow transistors with low supply and slow
passives, and fast transistors with high supply, cold and fast passives. The
specification's ranges (1.08 to 1.32 V, -20 to 85 C, each process and each
passive corner) also allow the crossings below. Each block's shortest bench
was run once at each of them with `signoff sim` on the configurations in
`signoff/crossed/`, outside CI, with the drawn pfd, cp, cp_bias and lpf
extracted and the rest schematic. The bias pins follow 260 Ω / rsh_rppd of
each corner, as in every bench.

The ring, regulator and level shifter rows, and every row at fast_hot_high,
are from runs of the cells of commit c06d3cf (the current-mirror level
shifter and the regulator's 6 pF Miller capacitance and 40/2 µm mirror).
`vco_chain` ran on the cells of commit 0c475c3, the same level shifter
before the regulator's compensation changed. At the first four crossings
the PFD, pump, bias and divider rows are from commit b1dfe29 (the redrawn
pump, the PFD's shorter reset resistor, the 22-MOS divider cell) and were not
rerun; the pump has gained leg 0's stronger inverters and the pre-inverters
since.

| Corner | MOS | Supply | Temperature | rppd, MIM |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -20 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_fastrc | ss | 1.08 V | 85 C | bcs |
| fast_slowrc | ff | 1.32 V | -20 C | wcs |
| fast_hot_high | ff | 1.32 V | 85 C | bcs |

| Block | Bench, figure | Limit | slow_cold_high | fast_hot_low | slow_fastrc | fast_slowrc | fast_hot_high |
|---|---|---|---|---|---|---|---|
| pfd | `pfd`, reset pulse over every lead | 200-400 ps | 301-309 ps | 264-274 ps | 335-350 ps | 264-270 ps | 234-242 ps |
| pfd | `pfd`, up/dn width difference at zero lead | at most 10 ps | 3.4 ps | 4.1 ps | 5.8 ps | 2.9 ps | 0.2 ps |
| pfd | `pfd`, leads of the wrong charge sign | 0 | 0 | 0 | 0 | 0 | 1 (-0.1 ns) |
| cp, cp_bias | `cp_dc`, up/down mismatch | at most 4 % | 0.025 % | 0.168 % | 0.069 % | 0.023 % | 0.204 % |
| cp, cp_bias | `cp_dc`, narrow/wide ratio | 0.09-0.11 | 0.1000 | 0.1001 | 0.1000 | 0.1000 | 0.1001 |
| cp, cp_bias | `cp_pulse`, gain mismatch | at most 4 % | 2.08 % | 5.21 % (wide, 0.3 V) | 4.70 % (narrow, 0.3 V) | 2.92 % | 4.32 % (wide, 0.3 V) |
| cp_bias, lpf | `cp_loop`, phase margin | at least 45° | 71.7° | 69.3° | 69.4° | 71.4° | 68.6° |
| vco, reg, lvlup | `vco_push`, pushing | at most 20 MHz/V | 6.10 | 5.89 | 7.94 | 4.92 | 4.47 |
| reg | `vco_push`, vreg/vdd at 2 MHz | design -20 dB | -19.4 dB | -17.4 dB | -15.7 dB | -21.0 dB | -20.4 dB |
| vco | `vco_push`, band and its frequency at vctrl 0.5 V | 403 MHz in 0.4-0.6 V | 3, 396.8 MHz | 0, 420.3 MHz | 0, 393.7 MHz | 2, 391.8 MHz | 0, 420.2 MHz |
| reg | `reg_loop`, phase margin over the bands | at least 45° | 69.6° | 65.6° | 70.7° | 65.3° | 65.2° |
| vco | `vco_ref_loop`, phase margin | at least 45° | 57.0° | 62.1° | 59.8° | 57.3° | 62.0° |
| vco, lvlup, div | `vco_chain`, points of 20 where the divider does not divide by 40 | 0 | 0 | 0 | 0 | 0 | 0 |
| lvlup | `vco_chain`, largest lvlup current | design 100 µA | 47.0 µA | 42.8 µA | 41.8 µA | 47.2 µA | 51.9 µA |
| div23, div | `div_cosim`, divide errors in 28 periods at 40.3 | 0 | 0 | 0 | 0 | 0 | 0 |
| div23, div | `div_cosim`, divider current | at most 250 µA | 60.4 µA | 40.2 µA | 28.9 µA | 75.1 µA | 62.8 µA |
| curlo | `loop`, lock error at 40.3 | at most 0.4 % | not run | not run | not run | not run | 0.050 % |

At fast_hot_high the whole loop locks in band 0 with a lock time of 4.47 µs
against 4.42 µs from the model as it was before it followed the matching loop's replica node, 1.53 mW (`signoff sim signoff/crossed/curlo.toml
loop --corner fast_hot_high`). `vco_chain` also holds at the four locked
corners, with at most 56.2 µA in lvlup (fast).

What failed, and what stands in `signoff/pending`:

- At fast_hot_low and fast_hot_high the lowest band gives about 420 MHz at
  vctrl = 0.5 V, so the loop needs vctrl below 0.4 V (about 0.39 V at the
  170 MHz/V measured at the locked corners, an estimate). That is inside the
  pump's 0.3 to 0.7 V range but outside the ring's design window
  (`crossed_vco_band`).
- vreg/vdd at 2 MHz stays above the -20 dB design figure at three of the five
  crossings, as at slow, slow_cold and typ (`reg_psrr_2mhz`).
- The present pump misses the gain-mismatch row at fast_hot_high, 4.32 % in
  wide and 4.03 % in narrow, both at 0.3 V; the earlier pump missed it at
  fast_hot_low and slow_fastrc (`crossed_pump_gain`).
- At fast_hot_high the PFD bench counts one lead of the wrong charge sign,
  -0.1 ns, because the pump's switching charge at zero lead is +5.9 fC
  against the lead's 5.5 fC; the loop takes up the offset of about 0.1 ns
  (`crossed_pfd_charge_sign`). A pump before b1dfe29 did the same at
  fast_slowrc with +3.1 fC.
- The divider's dynamic nodes held at fast_hot_low and fast_hot_high, and
  the modulator's p settled within 0.12 ns of fdiv's fall at every crossing.
