# CURLO datasheet

CURLO is a fractional-N clock synthesizer macro on IHP SG13G2 for the radio of
a wearable patient monitor. It locks a three-stage current-starved ring VCO near
403 MHz to a 10 MHz reference in steps of fref/2^20 (9.537 Hz). A MASH 1-1-1
modulator, clocked by the divided output, sets the modulus of a chain of five
2/3 cells every reference cycle. The VCO runs from its own 0.9 V regulator so
that the noisy digital core beside it reaches the frequency only weakly. The
`narrow` pin chooses between a wide loop for fast channel hops and a narrow one
for clean receive.

```
ref 10 MHz ─►┌─────┐ up,dn ┌──────┐ icp ┌──────┐ vctrl ┌─────────────┐ 0.9 V ┌───────┐ out 403 MHz
             │ PFD ├──────►│  CP  ├────►│ LPF  ├──────►│ VCO 3-stage ├──────►│ LVLUP ├──┬──────►
         ┌──►│     │       │10 legs│    │R×3.2 │       │ band[1:0]   │       └───────┘  │ 1.2 V
         │   └─────┘       └──▲───┘     └──────┘       └──────▲──────┘                  │
         │            ┌───────┴──┐                       ┌────┴──────┐                  │
         │            │ CP_BIAS  │◄── ibias_cp           │    REG    │◄── ibias_reg     │
         │            └──────────┘                       └───────────┘                  │
         │ fdiv ┌───────────────────────────────┐                                       │
         └──────┤ DIV: five 2/3 cells, 32..63   │◄──────────────────────────────────────┘
                └──────────────▲────────────────┘
                               │ p[4:0], changed on fdiv's falling edge
                ┌──────────────┴────────────────┐
  nint, frac ──►│ MASH 1-1-1, 3 × 20-bit accum. │◄── clk = fdiv, rst_n, seed
                └───────────────────────────────┘
```

The analog macro is the SPICE cell `curlo`. The modulator `mash111`
(rtl/mash111.sv) is a logic block of its own on the SoC's 1.2 V digital
supply, routed by the kit's OpenROAD flow. Its p outputs reach the macro
through buffers on that supply, so the macro's analog power excludes it.

## Use

The output frequency is

    f_out = fref × (nint + frac / 2^20)

with nint an integer from 35 to 59 and frac a 20-bit fraction. The modulator
adds -3 to +4 to nint each cycle, so the divider's ratio 32 + P stays within 32
to 63. Ratio 40.3 (nint 40, frac 314573) gives 403 MHz and is the ratio at
which the loop is characterized.

The SoC supplies two bias currents from a bandgap voltage over a kit rppd
resistor, so that each current follows 260 Ω / rsh_rppd of the part. It then
runs a band search. The VCO and the regulator run open loop with vctrl at
0.5 V in each of the four band codes, and the code nearest 403 MHz is kept on
band1 and band0 for that part. From power-up `rst` is held high until the
regulator has settled (row startup). It precharges vctrl to 0.5 V from a tap of
the regulator's output, bypasses the resistor of the regulator's 5 kHz
reference filter so that the reference settles with the supply, and holds the
divider and the PFD in reset. The loop
locks once `rst` is released with the reference applied. The modulator is reset
with `rst_n` low, which loads `seed` into its first accumulator.

A channel is changed by writing nint and frac. The wide setting serves channel
hops and the narrow one receive. Raising `narrow` scales the pump current by 0.1
and the filter's zero resistor by about 3.2, which keeps the phase margin while
lowering the loop bandwidth. The pin may change while the loop runs, and the
pump recovers within one reference cycle of a change from narrow to wide (row
cp_setting_recovery of signoff/cp.toml).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `ref` | input | 1.2 V CMOS | 10 MHz reference |
| `rst` | input | 1.2 V CMOS | high: vctrl precharged to 0.5 V, the regulator's reference filter bypassed, divider and PFD held in reset |
| `narrow` | input | 1.2 V CMOS | high: narrow loop setting (pump current × 0.1, zero resistor × 3.2); low: wide |
| `band1`, `band0` | input | 1.2 V CMOS | VCO band code from the band search |
| `p4` to `p0` | input | 1.2 V CMOS | divider modulus P from the modulator; ratio 32 + P |
| `ibias_reg` | input | current, 10 µA × 260 Ω / rsh_rppd into the pin | regulator reference, through an rppd string to vss |
| `ibias_cp` | input | current, 5 µA × 260 Ω / rsh_rppd into the pin | pump bias, into the NMOS bias diode's rppd |
| `fdiv` | output | 1.2 V CMOS | divided output, a short high pulse each division cycle; clocks the modulator |
| `out` | output | 1.2 V CMOS | synthesized clock, near 403 MHz |
| `vdd` | supply | 1.08 to 1.32 V | analog supply |
| `vss` | supply | 0 V | ground |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | °C |
| Reference `ref` | | 10 | | MHz |
| Integer part nint | 35 | | 59 | |
| Fraction frac | 0 | | 2^20 - 1 | |
| Divider ratio 32 + P | 32 | | 63 | |
| `ibias_reg` current | | 10 × 260 Ω / rsh_rppd | | µA |
| `ibias_cp` current | | 5 × 260 Ω / rsh_rppd | | µA |

The corners at which CURLO is characterized are these.

| Corner | Process | `vdd` | Temperature | rppd and MIM |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 °C | typical |
| slow | ss | 1.08 V | 85 °C | wcs |
| slow_cold | ss | 1.08 V | -20 °C | wcs |
| fast | ff | 1.32 V | -20 °C | bcs |

## Bias-pin compliance

Each bias pin's voltage is set inside the macro, and the SoC's current source
must stay saturated across what is left of the supply. The table
gives each pin's voltage with the bench's bandgap-over-rppd generator
(benches/bias.inc, cascoded kit PMOS mirrors from vdd) delivering its nominal
current, and the headroom left to that source, vdd less the pin. The figures are
from `signoff sim signoff/curlo.toml bias_pins --corner typ,slow,slow_cold,fast` on the cells of commit 0ef1a0a,
the regulator as schematic and the pump bias with the pump as its load
extracted, read after a 16 µs start from a supply ramp.

| Corner | `vdd` | `ibias_reg` current | `ibias_reg` pin | Headroom | `ibias_cp` current | `ibias_cp` pin | Headroom |
|---|---|---|---|---|---|---|---|
| typ | 1.2 V | 9.93 µA | 0.690 V | 0.510 V | 4.94 µA | 0.442 V | 0.758 V |
| slow | 1.08 V | 8.96 µA | 0.693 V | 0.387 V | 4.46 µA | 0.445 V | 0.635 V |
| slow_cold | 1.08 V | 8.99 µA | 0.682 V | 0.398 V | 4.47 µA | 0.483 V | 0.597 V |
| fast | 1.32 V | 11.08 µA | 0.689 V | 0.631 V | 5.51 µA | 0.434 V | 0.886 V |

At 1.08 V the source has at least 0.387 V on `ibias_reg` and at least 0.597 V
on `ibias_cp`. The regulator's pin is the tighter one, and leaves a cascoded
PMOS source about 0.09 V beyond the 0.3 V that it commonly needs. The bench's
mirrors run in weak inversion with a cascode eight times shorter than the
mirror device, so that both stay saturated with 0.38 V across them. A source
that needs more than 0.387 V across it does not fit at 1.08 V.

## Electrical characteristics

Each figure below is the worst value of its row at each corner, nearest to its
limit, from the run named under the table. The source column says whether the
figure comes from the model, the schematic or an extracted layout. Where the
macro is simulated whole, the PFD, pump, pump bias and filter are their
extracted layouts and the ring, regulator, level shifter and divider are
schematic. The VCO's phase noise and jitter are estimates from `.noise`
densities, since ngspice has no periodic noise analysis.

<!-- characteristics: generated by model/datasheet.py from the run's spec/values.csv -->
| Parameter | Condition | Unit | typ | slow | slow_cold | fast | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| Lock | typical: wide setting, ratio 40.3, control from 0.5 V; mean VCO frequency over 32 reference cycles from 4 us on, error to 403 MHz | % | 0.013166 |  |  |  | at most 0.4 % | schematic |
| Lock | every corner: wide setting, ratio 40.3, control from 0.5 V; mean VCO frequency over 32 reference cycles from 4 us on, error to 403 MHz | % | 0.013166 | 0.049624 | 0.0060739 | 0.011269 | at most 0.4 % | schematic |
| Analog power while locked | wide setting, modulator excluded | mW | 1.6392 |  |  |  | at most 2.5 mW | schematic |
| Wide-setting lock time | the model against the transistors, same corner and start | % | 12.29 | 2.235 | 0.3824 | 2.493 | at most 20 % | schematic |
| Up/down current mismatch | both settings, output 0.3 to 0.7 V | % | 0.032593 | 0.078839 | 0.045678 | 0.021211 | at most 4 % | extracted |
| Up/down current mismatch over 30 fixed-seed mismatch samples at the typical corner | both settings, output 0.3 to 0.7 V | % | 2.0035 |  |  |  | at most 4 % | extracted |
| Narrow-to-wide pump current ratio | output 0.3 to 0.7 V |  | 0.10001 | 0.1 | 0.1 | 0.10001 | 0.09 to 0.11 | extracted |
| VCO frequency pushing by the supply through the regulator | DC to 2 MHz | MHz/V | 5.04 | 9.12 | 8.24 | 2.68 | at most 20 MHz/V | schematic |
| Regulator loop phase margin with the VCO as its load | every band, the loop broken at the error amplifier's feedback input with the Miller capacitance in place | deg | 67.5 | 73.8 | 69.7 | 60.3 | at least 45 deg | schematic |
| Current-matching amplifier loop phase margin | both settings, output 0.3 to 0.7 V | deg | 70.671 | 74.186 | 72.55 | 65.996 | at least 45 deg | extracted |
| From a supply ramp | regulator output within 2% of final, pump bias settled and VCO oscillating | us | 3.867 | 3.995 | 4.429 | 3.24 | at most 5 us | schematic |
| Loop phase margin | both settings, with the reference sampling delay | deg | 55.14 | 53.8 | 51.95 | 54.34 | at least 45 deg | model |
| RMS jitter from 10 kHz to 10 MHz | narrow setting, ratio 40.3: an estimate from .noise densities | ps | 393.82 |  |  |  | at most 20 ps | model |
| Largest fractional spur | narrow setting, ratio 40 + 1/1024 | dBc | -51.16 |  |  |  | at most -45 dBc, stretch | model |
| Ratios that differ from the model's for dyadic fractions |  |  | 0 |  |  |  | at most 0 | RTL against model |
| Lowest ratio less N | fraction zero, random seed in the first accumulator |  | -3 |  |  |  | at least -3 | RTL |
| Highest ratio less N | fraction zero, random seed in the first accumulator |  | 3 |  |  |  | at most 4 | RTL |
| Largest distance of any 1024 consecutive ratios' sum from 1024 N | fraction zero, random seed |  | 3 |  |  |  | at most 3 | RTL |
| Outputs unknown after reset |  |  | 0 |  |  |  | at most 0 | Icarus |
| Rise of the model's ratio spectrum at fraction 0.3 | fref/1000 to fref/20, per decade | dB | 59.83 |  |  |  | at least 57 dB | model |
| Rise of the model's ratio spectrum at fraction 0.3 | fref/1000 to fref/20, per decade | dB | 59.83 |  |  |  | at most 63 dB | model |
| Worst setup slack of the routed modulator at the slow and fast libraries | 5% derate | ns | 30.519 |  |  |  | at least 0 ns | flow |
| Worst hold slack of the routed modulator at the slow and fast libraries | 5% derate | ns | 0.1262 |  |  |  | at least 0 ns | flow |
| Routing and design-rule violations left by the flow |  |  | 0 |  |  |  | at most 0 | flow |
| Phase margin of the VCO's reference amplifier | Tian's probe at the searched band's operating point | deg | 58.5 | 62.9 | 57 | 54.6 | at least 45 deg | schematic |
| Weakest pull of the VCO's reference towards its operating point from above | its loop broken at gp, vreg 0.6 to 0.95 V: about 1 nA without the start-up device | uA | 0.801 | 0.583 | 4.806 | 9.76 | at least 0.1 uA | schematic |
| VCO phase noise at 1 MHz offset | at the searched band and the lock vctrl: rail source by .noise through df/dI and the ring's devices | dBc/Hz | -82.13 | -82.14 | -81.47 | -82.19 | at most -107 dBc/Hz | schematic |
| Up/down current mismatch | both settings, output 0.3 to 0.7 V | % | 0.032593 | 0.078839 | 0.045672 | 0.021212 | at most 4 % | extracted (`cp.toml`) |
| Up/down gain mismatch from the charge per unit phase | PFD-driven, leads 0.2 to 5 ns either way, both settings, vctrl held at 0.3, 0.5 and 0.7 V | % | 2.1583 | 3.0357 | 2.1503 | 1.6091 | at most 4 % | extracted (`cp.toml`) |
| Reference cycles after a narrow-to-wide change | pump running at leads of 2 ns either way, until the charge per cycle stays within 1 % of its final value | cycles | 0 | 0 | 0 | 0 | at most 1 cycles | extracted (`cp.toml`) |
| Current-matching amplifier and vrep buffer loop phase margin | both settings, output 0.3 to 0.7 V | deg | 70.478 | 74.024 | 72.392 | 65.781 | at least 45 deg | extracted (`cp_bias.toml`) |
| Reset pulse | the shorter of up and dn, at every lead from 0 to 50 ns either way, fdiv one VCO period long, the pump as load | ps | 285.5 | 392.3 | 372.1 | 224.5 | 200 to 400 ps | extracted (`pfd.toml`) |
| Difference of the up and dn widths at zero lead | about 0.5 fC in the wide setting | ps | 1.087 | 2.278 | 2.305 | 0.3746 | at most 10 ps | extracted (`pfd.toml`) |
| Leads from 0.1 to 50 ns either way at which the pump's net charge does not have the sign of the lead |  | leads | 0 | 0 | 0 | 0 | at most 0 leads | extracted (`pfd.toml`) |

Figures from the clean CI run of commit 1c171f5 (time bash .ci/run in a fresh clone, 8 cores).
<!-- end of characteristics -->

## Modulator

`mash111` holds three 20-bit accumulators, each integrating the residue of the
one before. Their carries c1, c2 and c3 are combined into
y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, from -3 to +4, and the modulus is
P = nint - 32 + y.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | `fdiv` from the macro |
| `rst_n` | input | 1 | low: every register cleared, `seed` loaded into the first accumulator on the first cycle after release |
| `nint` | input | 6 | integer part, 35 to 59 |
| `frac` | input | 20 | fraction, in units of 2^-20 |
| `seed` | input | 20 | start value of the first accumulator |
| `p` | output | 5 | divider modulus P, to `p4` to `p0` |

Every register changes on the falling edge of `fdiv`. The divider's first 2/3
cell samples `p0` on the VCO edge that ends the `fdiv` pulse, and the last cell
reloads `p4` late in the cycle, so `p` has most of a reference period to settle
after `fdiv` falls. The flow constrains it to settle within 75.7 ns of that
edge, net of the buffers that drive the pins (flow/mash111.sdc, a window taken
from div_cosim at typ). The inputs nint, frac, seed and rst_n are expected from
registers on the same falling edge, with half a period for their wiring.

The modulator goes through the kit's OpenROAD flow (benches/mash_flow.py, flow/)
and is timed at the slow and fast libraries with a 5 % derate. Its worst slack
and its routing violations are rows of the table above. In
`signoff sim signoff/curlo.toml mash_flow`, the setup slack is 30.53 ns at the
slow library and 35.39 ns at the fast one, and the hold slack 0.317 ns at slow
and 0.126 ns at fast. The routed block's cells take 13183 µm² of a
200 × 200 µm die. Decap cells go in before detailed routing, and the kit's
Activ, GatPoly and metal fillers run on the final GDS (flow/fill.py), so the
flow's KLayout deck finds neither a shape-rule nor a density error, and both
count in the flow_violations row.

## Layout

The PFD, the pump, the pump bias and the filter are drawn from the kit's PCells
by layout/core.py. Source and cascode groups are common-centroid with a dummy
at each end, the pump's arrays are folded into two mirrored rows, amplifier
pairs are interleaved, and the switch lines run between grounded tracks. The
regulator, the ring, the level shifter and the divider are not drawn yet.

| Block | Size | Area |
|---|---|---|
| `pfd` | 24.0 × 115.4 µm | 2776 µm² |
| `cp` | 126.8 × 138.1 µm | 17513 µm² |
| `cp_bias` | 127.1 × 328.9 µm | 41809 µm² |
| `lpf` | 88.7 × 1473.2 µm | 130690 µm² |

The sizes are those that `make layout` prints, and the areas are the
bounding boxes of the drawn cells in build/gds. `signoff run
signoff/cp_bias.toml` gives the same areas for `cp`, `cp_bias` and `lpf`, all
three with no DRC error and matching LVS.

![drawn core](layout_core.png)

The pump bias, the PFD and the pump as drawn, left to right. The six squares
at the top of the bias are its MIM capacitors on the replica node and on vrep.
The filter, 1473 µm tall, is left out of the picture.

![routed modulator](mash_flow.png)

The modulator as routed by the kit's OpenROAD flow, drawn without the density
fill and the two top metals of the power grid.

## Plots

The first four plots are made by `make datasheet-plots` from the run folders of
the same run as the table.

![charge pump current](cp_current.png)

The extracted pump's up and down currents in both settings against the output
voltage from 0.3 to 0.7 V, and their difference in per cent of their mean.

![supply pushing](push.png)

The VCO's frequency pushing by the supply through the regulator, schematic,
at each ripple frequency up to 2 MHz and for each DC step, against the limit.

![lock](lock.png)

The VCO's frequency during lock from vctrl at 0.5 V, wide setting, ratio 40.3,
on transistors, over each reference cycle and over a 16-cycle mean, with the
model's lock where the run holds it.

![phase noise](phase_noise.png)

The synthesized clock's phase noise by source from the model, an estimate from
`.noise` densities.
