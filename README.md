# CURLO

CURLO is a fractional-N clock synthesizer IP for the radio of a wearable
patient monitor, on IHP SG13G2. A three-stage current-starved ring VCO near
403 MHz is locked to a 10 MHz reference in fref/2^20 = 9.537 Hz steps. The
divider is a chain of five 2/3 cells (ratios 32 to 63) whose modulus comes from
a MASH 1-1-1 modulator, Wells's cascaded-accumulator noise shaping. One pin,
`narrow`, chooses the wide loop setting for fast channel hops or the narrow one
for clean receive. The VCO runs from its own 0.9 V regulator, because the
synthesizer sits beside the monitor's noisy digital core.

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

## Results

Every figure below is from the schematic, since no block is drawn yet. The
table is signoff's `spec/table.md` of `signoff run signoff/curlo.toml`, run by
`.ci/run` in a clean clone of this commit on this machine (8 cores). The lock
times and the figures per corner are from the same run's bench output.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| lock_typ: mean frequency error from 4 µs, typical | at most 0.4 % | 0.019 % | typ | met on the schematic |
| lock: the same at every corner | at most 0.4 % | 0.058 % over three corners | slow_cold; slow 0.016 %, typ 0.019 % | not measured at fast, where ngspice stopped at 1.88 µs |
| power: analog power while locked | at most 2.5 mW | 1.19 mW | typ | met on the schematic |
| lock_time_agreement: model against transistors | at most 20 % | | | model not built; lock time 3.18 µs at typ, 2.73 µs slow, 3.80 µs slow_cold |
| cp_mismatch: up/down mismatch, 0.3-0.7 V | at most 4 % | 0.093 % | slow | met on the schematic |
| cp_mismatch_mc: the same over 30 mismatch samples | at most 4 % | 1.97 % | typ, sample 3 | met on the schematic |
| cp_ratio: narrow to wide current | 0.09 to 0.11 | 0.09995 | slow | met on the schematic |
| push: supply pushing, DC to 2 MHz | at most 20 MHz/V | 92.9 MHz/V | slow_cold; 40.6 at typ | missed on the schematic |
| reg_stability: regulator phase margin | at least 45° | 63.1° | typ | met on the schematic |
| cp_amp_stability: matching amplifier and vrep buffer | at least 45° | 61.8° | fast | met on the schematic |
| startup: settle from a supply ramp | at most 5 µs | 5.58 µs | slow; slow_cold 5.22, typ 4.82, fast 4.01 | missed on the schematic |
| loop_stability, jitter, spur (model) | | | | not built |
| mash_* (modulator bench), flow_* (its flow) | | | | not built |

The loop locks at typ, slow and slow_cold. At typ the VCO settles at
402.92 MHz with vctrl near 0.53 V and a lock time of 3.18 µs, and every one of
the 71 divider periods held exactly 32 + P VCO edges (mean ratio 40.28), so the
modulator, the divider and the PFD work in the loop. At fast, ngspice stops
with 'Timestep too small' at 1.88 µs while the loop is still acquiring (398
to 401 MHz over its last 0.8 µs), so that corner has no figure and the row lock stays open.
`doc/failures.md` keeps what was tried.

The rows of the model, the modulator's bench and its flow are not built yet
and stand in `signoff/pending` with the parts that are still missing.

## Blocks

| Cell | Ports | Job |
|---|---|---|
| `pfd` | ref fdiv rst up upb dn dnb vdd vss | tri-state PFD of 39 MOS, each output held from its clock's edge to the clear; reset pulse from an rppd and cap_cmim delay |
| `cp` | up upb dn dnb narrow vbp vbpc vbn vbnc vrep out vdd vss | cascoded current-steering pump of ten 5 µA legs (legs 1-9 one device of m = 9 at each position), local switch gate buffers; narrow enables leg 0 and steers legs 1-9 to vrep |
| `cp_bias` | ibias_cp vctrl narrow vbp vbpc vbn vbnc vrep vdd vss | pump bias, replica leg and current-matching amplifier, vrep buffer on 20 pF |
| `lpf` | vctrl narrow rst vreg vdd vss | series R and C1, shunt C2; R × 3.2 in the narrow setting; precharge to 0.5 V while rst |
| `vco` | vctrl band1 band0 vreg out_p out_q vss | three-stage ring on its own decoupled rail, fed from vreg by one cascoded PMOS source whose reference sums a Vgs/R current and the vctrl V-to-I; the bands switch extra source legs |
| `lvlup` | in_p in_q out vdd vss | cross-coupled level shifter from two ring phases to 1.2 V CMOS |
| `reg` | ibias_reg vreg vdd vss | two-stage Miller regulator, 0.9 V for the VCO; NMOS cascodes on the input pair; ibias_reg sits at 0.68 V |
| `div23` | fin pin modin rst fout modout vdd vss | TSPC 2/3 cell |
| `div` | fin rst p4 p3 p2 p1 p0 fdiv vdd vss | five 2/3 cells, ratio 32 + P |
| `curlo` | ref rst narrow band1 band0 p4 p3 p2 p1 p0 ibias_reg ibias_cp fdiv out vdd vss | the analog macro, with the estimated wire loads between blocks |
| `mash111` | clk rst_n nint[5:0] frac[19:0] seed[19:0] p[4:0] | MASH 1-1-1 modulator; p changes on fdiv's falling edge |

The bench supplies 10 µA into `ibias_reg` and 5 µA into `ibias_cp` through
cascoded kit PMOS mirrors from vdd, each scaled per corner by 260 Ω / rsh_rppd,
as a bandgap-over-rppd generator would (`benches/bias.inc`). The band is chosen
per corner by the loop bench's band search: the VCO and regulator run open loop
at vctrl = 0.5 V in each band, and the band nearest 403 MHz is printed.

## Layout

`layout/core.py` draws `pfd`, `cp`, `cp_bias` and `lpf` from the kit's PCells
into `build/gds/` (`make layout`). Source and cascode groups are
common-centroid with a dummy at each end, the pump's vbn and vbp arrays are
folded into two mirrored rows, amplifier pairs are interleaved, and up/upb and
dn/dnb run between grounded tracks. Each drawn block is judged in a
configuration of kind analog (DRC, LVS, extraction and its own rows on the
extracted netlist). `make extracted` joins each device's fingers in Magic's
netlist, and `signoff/curlo.toml` simulates these netlists, so every bench of
the macro sees the drawn blocks with their wiring.

![drawn core](doc/layout_core.png)

| Block | Area | DRC | LVS |
|---|---|---|---|
{LAYOUT_ROWS}

## Simulation time

The loop bench simulates 354 PSP transistors, the kit's buffer cells among
them, and the co-simulated modulator for 7.3 µs, with gear and trtol 1. In the CI run above it
took 2297 CPU s and 966574 Newton iterations at typ, 1912 s at slow and
2067 s at slow_cold on one thread each (`cpu_s` and `nr_iterations` in its
output), against 45 minutes planned, and it is allowed 95 minutes. The start-up
bench took 15 to 27 minutes a corner in `signoff sim` runs of each corner
alone. The whole `.ci/run` took 41 minutes
40 seconds on 8 cores, bounded by the loop corners running side by side.

## Use

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole loop on transistors at the typical corner, printing its figures |
| `make test` | the tests: pytest, then `signoff run` on every configuration in `signoff/` |
| `make layout`, `make extracted` | the drawn blocks, and their extracted netlists with each device's fingers joined |
| `make picture` | `doc/layout_core.png` from the drawn blocks |

`make` builds everything from source first (the gm/ID tables, the
modulator's Verilator library for ngspice's d_cosim, the layouts and their
extracted netlists). `make BENCH` runs one bench of `signoff/curlo.toml` at the
typical corner; the PFD and pump benches run with `signoff sim
signoff/pfd.toml pfd` and `signoff sim signoff/cp.toml cp_pulse`.

The project needs `signoff`, the sign-off command installed on the design
machines. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is on the list in `signoff/pending`, which CI
prints.

| Configuration | Kind | Judges |
|---|---|---|
| `signoff/curlo.toml` | models | the locked rows on the whole macro, the drawn blocks extracted; own row `vco_ref_stability` |
| `signoff/pfd.toml` | analog | pfd, with the pump and bias as its load: DRC, LVS, rows `pfd_reset`, `pfd_width_difference`, `pfd_charge_sign` |
| `signoff/cp.toml` | analog | cp: rows `cp_mismatch`, `cp_gain_mismatch`, `cp_setting_recovery`; two planted faults |
| `signoff/cp_bias.toml` | analog | cp_bias and lpf: row `cp_amp_stability` |
| `signoff/crossed/` | | the crossed corners, run by hand outside CI (`doc/crossed_corners.md`) |

## Tools

ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog, KLayout,
Python 3 with numpy, scipy, control, matplotlib and pytest, and the IHP SG13G2
kit under `$PDK_ROOT`. `.ci/run` installs the Python packages.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `div` and `curlo` are the parents |
| `benches/` | ngspice decks and command benches |
| `layout/` | the KLayout script that draws the core |
| `rtl/`, `tb/` | the modulator, its d_cosim wrapper, and its bench |
| `model/` | gm/ID tables, sizing scripts, measurements |
| `signoff/` | the configurations, the copy of the locked limits, and the pending list |
| `tests/` | pytest, and the planted faults in `tests/faults/` |
| `doc/` | design review, failures met on the way, crossed corners, the drawn core |
