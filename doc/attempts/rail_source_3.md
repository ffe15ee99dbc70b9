# Quieter rail source, third cut

Not merged; the second cut with these changes, run with `signoff sim` outside CI.

| Device | Second cut | Third cut |
|---|---|---|
| xfs, xfs0, xfs1 (floor source and band legs) | 1000, 97, 194 µm at L = 1 µm | 540, 52, 105 µm at L = 0.5 µm |
| xfd (floor diode) | 24/1 µm | 13/0.5 µm |
| xrf (filter resistor) | 3 MΩ | 680 kΩ |
| precharge diode, resistor and sink | scaled by width, ten times | the floor diode, its resistor and sink with m = 10 |
| xsq (precharge sink's rst switch) | 4/0.13 µm | 40/0.13 µm |

| Figure | Result | Run |
|---|---|---|
| floor's gate, rst high against low | within 1.3 mV at the four corners | operating points of the VCO harness |
| start-up, slow | 4.007 µs | `startup` |
| L(1 MHz), typ | -106.8 dBc/Hz; -107.5 with xmx and xmpd at L = 2 µm | `vco_noise` |
| L(100 kHz), typ | -80.9 dBc/Hz; -82.4 with xmx and xmpd at L = 2 µm | the same |
| rail current noise at 100 kHz, typ | 33.7 pA/√Hz against 22.8 for the second cut | the same |
| VCO share of the jitter, typ | 25.6 ps; 18.5 ps with xmx and xmpd at L = 2 µm, against 13.7 ps for the second cut | the narrow loop of `model/linear_loop.py` with the CI run's filter and pump and the cut's Kvco of 188 MHz/V |

The floor settles, but the cut is noisier. The smaller floor device has four times the 1/f noise (17.9 pA/√Hz at 100 kHz against 10.9), and the lower filter resistance passes more of the reference's noise and of its own. The leakage drop grows as the floor's gate area times the filter resistance, while the filter's attenuation of the reference and the resistor's own noise fall with that resistance, so at 82 pF no pair of the two meets both the drop and the noise. With the vctrl mirror (11.9 and 10.6 pA/√Hz at 100 kHz) and the floor's degeneration resistor (7.0) the source stays above the plan's 18 pA/√Hz at 100 kHz even with twice the capacitance, and the mirror cannot be degenerated at the present vreg, as xmc keeps only 0.09 V of drain margin at vctrl 0.75 V at slow_cold. MASH alone gives 15.1 ps at the cut's Kvco, so the 20 ps row leaves the VCO about 11 ps.
