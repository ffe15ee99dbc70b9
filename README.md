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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole loop on transistors at the typical corner, printing its figures |
| `make test` | the tests: pytest, then `signoff run` on every configuration in `signoff/` |

`make` builds everything from source first (the gm/ID tables and the
modulator's Verilator library for ngspice's d_cosim). `make BENCH` runs one
bench at the typical corner, for the benches listed in `signoff/curlo.toml`.

The project needs `signoff`, the sign-off command installed on the design
machines. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is on the list in `signoff/pending`, which CI
prints.

## Tools

ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog, Python 3 with
numpy, scipy, control, matplotlib and pytest, and the IHP SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Python packages.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `div` and `curlo` are the parents |
| `benches/` | ngspice decks and command benches of `signoff/curlo.toml` |
| `rtl/`, `tb/` | the modulator, its d_cosim wrapper, and its bench |
| `model/` | gm/ID tables, sizing scripts, measurements |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest |
| `doc/` | design review, failures met on the way |
