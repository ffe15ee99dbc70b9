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

The table is from `time bash .ci/run` in a fresh clone of commit 1c171f5
beside a copy of shared/, with an empty HOME, on this machine (8 cores):
`signoff/cp.toml`, `signoff/cp_bias.toml` and `signoff/pfd.toml` ended SIGNOFF
PASS and `signoff/curlo.toml` SIGNOFF OPEN, with jitter and vco_phase_noise
failing under their pending rows, in 30 min 52 s. `pfd`, `cp`, `cp_bias` and
`lpf` are simulated from their extracted layouts; the ring, regulator, level
shifter and divider are schematic. The model's rows come from `model_noise`,
whose inputs are block simulations at the same corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| lock_typ: mean frequency error from 4 µs, typical | at most 0.4 % | 0.013 % | typ | met |
| lock: the same at every corner | at most 0.4 % | 0.050 % | slow; slow_cold 0.0061 %, fast 0.011 % | met |
| power: analog power while locked | at most 2.5 mW | 1.64 mW | typ | met |
| lock_time_agreement: model against transistors, wide | at most 20 % | 12.3 % | typ (2.54 against 2.26 µs); slow 2.2 %, slow_cold 0.4 %, fast 2.5 % | met |
| cp_mismatch: up/down mismatch, 0.3-0.7 V | at most 4 % | 0.079 % | slow | met, extracted pump |
| cp_mismatch_mc: the same over 30 mismatch samples | at most 4 % | 2.00 % (sample 29) | typ | met, extracted pump |
| cp_ratio: narrow to wide current | 0.09 to 0.11 | 0.10001 | fast | met, extracted pump |
| push: supply pushing, DC to 2 MHz | at most 20 MHz/V | 9.12 MHz/V | slow; typ 5.04, slow_cold 8.24, fast 2.68 | met |
| reg_stability: regulator phase margin, the loop broken at the error amplifier's feedback input | at least 45° | 60.3° | fast; typ 67.5°, slow 73.8°, slow_cold 69.7° | met |
| cp_amp_stability: matching amplifier and vrep buffer | at least 45° | 66.0° | fast | met, extracted bias |
| startup: settle from a supply ramp | at most 5 µs | 4.43 µs | slow_cold; typ 3.87, slow 4.00, fast 3.24 | met |
| loop_stability: loop phase margin with the sampling delay, both settings (model) | at least 45° | 52.0° | slow_cold, wide; narrow 58.1 to 60.1° | met |
| jitter: 10 kHz to 10 MHz, narrow, 40.3 (model, an estimate from .noise densities) | at most 20 ps | 393.8 ps | typ: VCO 393.6, MASH 12.7, filter 5.9, regulator 1.8, bias pin 1.4, pump 1.4 ps | missed, pending |
| spur: largest fractional spur, narrow, 40 + 1/1024 (model, stretch) | at most -45 dBc | -51.2 dBc | typ; slow -48.9, slow_cold -51.3, fast -48.4 | met |
| mash_model_match: RTL ratios against the model | 0 | 0 | 38 cases | met |
| mash_range_low, mash_range_high: ratio less N, fraction zero | -3 to +4 | -3 to +3 | 24 seeded cases | met |
| mash_window_sum: any 1024 ratios against 1024 N | at most 3 | 3 | | met |
| mash_reset: unknown outputs after reset (Icarus) | 0 | 0 | | met |
| mash_slope_low, mash_slope_high: model's ratio spectrum at 0.3, fref/1000 to fref/20 | 57 to 63 dB a decade | 59.83 dB | | met |
| flow_setup_slack: routed modulator, slow and fast libraries, 5 % derate | at least 0 ns | 30.52 ns | slow library; fast 35.39 ns | met |
| flow_hold_slack | at least 0 ns | 0.126 ns | fast library; slow 0.317 ns | met |
| flow_violations: routing, shape and density rules, antenna, slew, fanout, cap | 0 | 0 | | met |

Rows of the project's own:

| Row | Configuration | Limit | Worst | Status |
|---|---|---|---|---|
| pfd_reset: reset pulse at every lead, 0 to 50 ns either way | `pfd.toml` | 200 to 400 ps | 392.3 ps (slow); 224.5 ps (fast) | met |
| pfd_width_difference: up/dn widths at zero lead | `pfd.toml` | at most 10 ps | 2.31 ps (slow_cold) | met |
| pfd_charge_sign: leads from 0.1 ns with the wrong charge sign | `pfd.toml` | 0 | 0 | met |
| cp_gain_mismatch: up/down charge per unit phase, leads 0.2 to 5 ns | `cp.toml` | at most 4 % | 3.04 % (slow, wide, 0.3 V); the other 23 figures 0.13 to 2.97 % | met |
| cp_setting_recovery: cycles after narrow to wide | `cp.toml` | at most 1 | 0 | met |
| cp_amp_stability on the extracted bias and filter | `cp_bias.toml` | at least 45° | 65.8° | met |
| vco_ref_stability: the VCO's reference amplifier | `curlo.toml` | at least 45° | 54.6° (fast) | met, schematic |
| vco_ref_start: the VCO reference's weakest pull towards its operating point, vreg 0.6 to 0.95 V | `curlo.toml` | at least 0.1 µA | 0.583 µA (slow) | met, schematic |
| vco_phase_noise: L(1 MHz), rail source by .noise through df/dI and the ring's devices by their impulse sensitivity | `curlo.toml` | at most -107 dBc/Hz | -81.5 dBc/Hz (slow_cold); -82.1 to -82.2 elsewhere | missed, pending |

The VCO's phase noise is an estimate from `.noise` densities, since ngspice
has no periodic noise analysis. The corners circuit's rail source sets it, and
with it the jitter. Three cuts of a quieter rail source with a filtered floor
were run in `signoff sim` outside CI and none landed (`doc/failures.md`,
`vco_rail_source` in `signoff/pending`). The second reached -107.1 to
-110.4 dBc/Hz at the four corners, but at rst's fall its floor's gate sat 3
to 13 mV off its settled value, so the loop ran on another ring than the one
its band search and model measured, and one that settles over about a
quarter of a millisecond. The third settles within 1.3 mV, but its smaller
floor device and lower filter resistance give -106.8 dBc/Hz at 1 MHz at typ
(`vco_noise`) and a VCO share of 18.5 to 25.6 ps of jitter (the narrow loop of
`model/linear_loop.py` with the filter and pump of the CI run's `model_noise`).
The three cuts are recorded in `doc/attempts/`, and the own row
`vco_phase_noise` names them as out of reach. Without the VCO the other shares at typ add up to
14.2 ps, so a VCO at the planned 12 ps would give about 18.6 ps.

All four planted faults are caught in that run: a replica source drawn 12 µm
wide instead of 16 µm (cp_mismatch) and dummies wired as their neighbours
(LVS) in `signoff/cp.toml`; the third carry's second delay loaded from the
adder (mash_model_match) and the narrow part of the filter's zero resistor
entered ten times short (loop_stability) in `signoff/curlo.toml`. The crossed
corners are in `doc/crossed_corners.md`, the failures met on the way in
`doc/failures.md`, the datasheet in `doc/datasheet.md`, and what is still
open in `signoff/pending`.

## Blocks

| Cell | Ports | Job |
|---|---|---|
| `pfd` | ref fdiv rst up upb dn dnb vdd vss | tri-state PFD of 39 MOS, each output held from its clock's edge to the clear; reset pulse from an rppd and cap_cmim delay |
| `cp` | up upb dn dnb narrow vbp vbpc vbn vbnc vrep out vdd vss | cascoded current-steering pump of ten 5 µA legs (legs 1-9 one device of m = 9 at each position), local switch gate buffers; the PFD lines drive leg 0's inverters and a pre-inverter each, which drives the legs' NAND and NOR enables, so the PFD's load does not change with the setting; narrow enables leg 0 and steers legs 1-9 to vrep |
| `cp_bias` | ibias_cp vctrl narrow vbp vbpc vbn vbnc vrep vdd vss | pump bias, replica leg and current-matching amplifier, vrep buffer on 20 pF |
| `lpf` | vctrl narrow rst vreg vdd vss | series R and C1, shunt C2; R × 3.2 in the narrow setting; precharge to 0.5 V while rst |
| `vco` | vctrl band1 band0 vreg out_p out_q vss | three-stage ring on its own decoupled rail, fed from vreg by one cascoded PMOS source whose reference sums a Vgs/R current and the vctrl V-to-I; the bands switch extra source legs |
| `lvlup` | in_p in_q out vdd vss | current-mirror level shifter from two ring phases to 1.2 V CMOS: a PMOS mirror copies in_p's current into nb against in_q's pull-down, so both edges follow the ring's swing |
| `reg` | ibias_reg rst vreg vdd vss | two-stage Miller regulator, 0.9 V for the VCO; NMOS cascodes on the input pair; reference filter near 5 kHz, bypassed while rst is high; ibias_reg sits at 0.69 V (`bias_pins`, typ) |
| `div23` | fin pin modin rst fout modout vdd vss | TSPC 2/3 cell of 22 MOS; xc, modout and xa pulled up by weak loads clocked by fin |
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

Areas, checks and wiring below are from the same CI run's analog configurations.

| Block | Area | DRC | LVS | Wiring |
|---|---|---|---|---|
| `pfd` | 24.0 × 115.4 µm, 2776 µm² | 0 errors | 41 devices and 9 ports match | 225 fF |
| `cp` | 126.8 × 138.1 µm, 17513 µm² | 0 errors | 50 devices and 13 ports match | 1201 fF |
| `cp_bias` | 127.1 × 328.9 µm, 41809 µm² | 0 errors | 36 devices and 10 ports match | 717 fF |
| `lpf` | 88.7 × 1473.2 µm, 130690 µm² | 0 errors | 29 devices and 6 ports match | 1349 fF |

In the pump, both kinds of switch row share one routing channel, each side's
switch gates run on tracks of their own between grounded tracks, and leg 0's
cascode sits at the centre of its row, with its switch nodes on the outermost
shielded tracks.

## Simulation time

The loop deck holds 304 PSP transistors (the macro's 286, the bench's bias
mirrors and the modulator's kit inverters) and the co-simulated modulator for
7.3 µs, with gear, reltol 2e-3, trtol 7 (`set xtrtol=7`, since ngspice
otherwise lowers it to 1 for any XSPICE instance) and steps of at most 40 ps.
In the CI run of 1c171f5 it took 1093 CPU s and 676281 Newton iterations at
typ, 1073 s at slow, 1282 s at slow_cold and 1094 s at fast, one thread each,
against 2700 s planned. The same deck had taken 663270 iterations at typ in
2285 CPU s in the run of 9b7da4c, so the lower time is this machine's, not the
circuit's. `.ci/run` took 30 min 52 s on 8 cores, against 60 planned.

## Use

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole loop on transistors at the typical corner, printing its figures |
| `make test` | the tests: pytest, then `signoff run` on every configuration in `signoff/`, side by side, each log printed once all have ended; it fails if any configuration fails |
| `make mash-tb` | the modulator's bench (`benches/mash.py`): Verilator against the model, the Icarus reset test, the model's noise slope |
| `make layout`, `make extracted` | the drawn blocks, and their extracted netlists with each device's fingers joined |
| `make picture` | `doc/layout_core.png` from the drawn blocks |
| `make flow`, `make flow-picture` | the modulator through the kit's OpenROAD flow (`flow/run.sh`, about 5 minutes on 2 threads), and `doc/mash_flow.png` from its filled GDS |
| `make datasheet RUN="..."` | the characteristics table of `doc/datasheet.md` from a whole run's `spec/values.csv`, then its plots (`make datasheet-plots`) |
| `make setup` | the apt and pip packages that the build and the benches use; `make loop` and `make test` run it first |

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
| `signoff/curlo.toml` | models | the locked rows on the whole macro, the drawn blocks extracted; own rows `vco_ref_stability`, `vco_ref_start` and `vco_phase_noise`; the model's bench `model_noise`, the modulator's `mash` and `mash_flow`; two planted faults |
| `signoff/pfd.toml` | analog | pfd, with the pump and bias as its load: DRC, LVS, rows `pfd_reset`, `pfd_width_difference`, `pfd_charge_sign` |
| `signoff/cp.toml` | analog | cp: rows `cp_mismatch`, `cp_gain_mismatch`, `cp_setting_recovery`; two planted faults |
| `signoff/cp_bias.toml` | analog | cp_bias and lpf: row `cp_amp_stability` |
| `signoff/crossed/` | | the crossed corners, run by hand outside CI (`doc/crossed_corners.md`), and the bench `vco_chain` with its row `chain_divide`: the divider through lvlup in every band at vctrl 0.3 to 0.7 V |

## Tools

ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog, KLayout,
Yosys with its built-in slang reader and the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy, control, matplotlib and pytest, and
the IHP SG13G2 kit under `$PDK_ROOT`. `make setup` installs Icarus, Verilator,
g++ and the Python packages where they are missing, and `.ci/run` installs
make.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `div` and `curlo` are the parents |
| `benches/` | ngspice decks and command benches |
| `layout/` | the KLayout script that draws the core |
| `rtl/`, `tb/` | the modulator and its d_cosim wrapper; its Verilator and Icarus testbenches |
| `flow/` | the modulator's OpenROAD flow script, constraints and fill |
| `model/` | the behavioural loop in time and in phase, noise and spur models, the modulator's Python model, measurements, datasheet table and plots |
| `sizing/` | gm/ID and delay tables, and the blocks' sizing scripts |
| `signoff/` | the configurations, the copy of the locked limits, and the pending list |
| `tests/` | pytest, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, failures met on the way, crossed corners, plots |
