# Design failures

Each entry is a failure met in simulation while the blocks were designed, with
its cause and the fix that the design now carries. Figures are from schematic
runs at the corner named.

## Charge pump and bias

| Failure | Cause | Fix |
|---|---|---|
| Pump currents a thousand times too small | ibias_cp reached no device | The bias rppd is fed from ibias_cp, and vbnc is taken from it through an RC filter |
| Servo saturated, mirror ratio wrong | A single 34 µm PMOS finger carried half the current per µm of a narrow one in the kit's model | Every finger is 10 µm or less |
| Narrow setting mismatch 0.6-0.7 % at typ | Each disabled leg's cascode leaked about 3.5 nA into out through its switches | Disabled legs are held in the dump state |
| Loop gain of the matching amplifier wrong | T = H/(1 - H) from the closed-loop response breaks when common-mode feedback through the pair's tail and vctrl's path through the dump current add loops | Blackman's formula, T = Z0/Z - 1, at the replica node and at vrep |
| Matching servo saturated at 0.3 V, slow_cold (replica at 0.20 V) | The pair's tail had no headroom | Wider, shorter pair, 6 µA tail, balance at a third of the tail |
| Fast-corner margin fell to 52.8° | The faster matching loop of the previous fix | Replica-node capacitor raised from 6.5 to 10 pF |
| Filter switch 1.55 kΩ at slow_cold, 11 % of R | Switch too small for the zero resistor's tolerance | 80/160 µm transmission gate, 193 Ω at slow_cold |

## PFD

| Failure | Cause | Fix |
|---|---|---|
| Reset pulse 816 ps at typ | A delay chain on top of the flip-flops' own reset path | Delay chain removed, gates upsized: 297 ps at typ, still 476-516 ps at slow |

## VCO and regulator

| Failure | Cause | Fix |
|---|---|---|
| Frequency rose with vreg, +142 to +170 MHz/V, with starving currents proportional to vreg | In this ring the frequency barely falls with vreg at a fixed bias, so the proportional currents overcompensate | Starving reference Vgs/R (an amplifier holds a node at a diode's Vgs across rppd), trimmed by a resistor from vreg |
| vreg/vdd about -3 dB at 2 MHz | Cascode gates referenced to vdd let the Miller current follow vdd | Cascode gates on the 0.45 V tap of the reference string |
