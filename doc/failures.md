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
| Reset pulse 816 ps at typ | A delay chain on top of the flip-flops' own reset path | Delay chain removed, gates upsized: 297 ps at typ |
| Reset pulse 476-516 ps at slow, 208 ps at fast | Gate delays spread about 2.6:1 over the corners, wider than the 200-400 ps window | The delay is an rppd and cap_cmim RC (1.5:1 over corners), squared by a ratioed gate, and the clear reaches uq and dq directly: 251-310 ps at every corner |
| Oscillation while ref was high, 655 µW at typ | The clear forced uq low, so the reset let go before the latch had cleared and the flip-flop set again | The reset gate reads the latch state instead of the outputs |
| dn pulse 33-55 ps longer than up's | The two drivers see different pump loads | dn's output stage skewed: up and dn within 12 ps |

## Loop filter

| Failure | Cause | Fix |
|---|---|---|
| Precharge from 0 V took 6-7 µs, against a 5 µs start-up | 80k/100k tap divider against C1 | A 1.2 kΩ rppd tap divider switched in only while rst is high: 0.63-1.03 µs to 1 %, about 1 nA from vreg with rst low |

## VCO and regulator

| Failure | Cause | Fix |
|---|---|---|
| Frequency rose with vreg, +142 to +170 MHz/V, with starving currents proportional to vreg | In this ring the frequency barely falls with vreg at a fixed bias, so the proportional currents overcompensate | Starving reference Vgs/R (an amplifier holds a node at a diode's Vgs across rppd), trimmed by a resistor from vreg |
| vreg/vdd about -3 dB at 2 MHz | Cascode gates referenced to vdd let the Miller current follow vdd | Cascode gates on the 0.45 V tap of the reference string |
| Pushing 40.6 MHz/V at typ, 92.9 at slow_cold, 55.0 at fast (first attempt at the push row) | The resistor trim of df/dvreg holds only at typ (+60 MHz/V, but +337 at slow_cold and -123 at fast), its loop is too slow for 2 MHz, and vreg/vdd is only -12.8 dB at 2 MHz with a loop gain of about 2.5 there | Open; the row stays pending |
| Second attempt at the push row: ring on its own rail fed by a shared cascoded source | A single uncascoded rail source gave 83 MHz/V at typ; with the cascode, df/dvreg fell to +39 MHz/V at typ, but Kvco rose to 200 MHz/V and the band search stalled in the transient operating point at fast | Not merged; the candidate needs the fast-corner start and a Kvco trim before vco_push can judge it |

## PFD, lean cell

| Failure | Cause | Fix |
|---|---|---|
| Reset pulse 474 ps at typ, 671 ps at slow, with TSPC flip-flops | The uq inverter drove both the reset gate and the upb inverter and was too slow | uq inverter and the state-clearing nmos enlarged |
| Pulse spread 2.2:1 from slow to fast with a shorter RC | Gate delay dominated the pulse | Output stages fall faster than they rise, and the RC lengthened again: 224-370 ps over the corners |
| up/dn mismatch up to 67 ps | The dn skew kept from the previous cell | Removed: up and dn within 7 ps |
| dn ended when fdiv fell, one VCO period after it rose, and the loop ran to the rail | Each output was a NAND of its clock and its state node, and the cell was checked only with clocks of 50 % duty | The second stage of each flip-flop is a static latch, not(state and (clock or output)), so each output holds from its clock's edge until the clear (43 MOS). `model/size_pfd.py` now drives fdiv with the divider's 2.48 ns pulse: reset pulse 229-382 ps over the four corners, up and dn within 6 ps, and the net charge has the sign of the lead at every corner for leads from 0.5 to 50 ns of either input. At zero phase the pump gives -6 to -13 fC, a static phase offset of 0.1 to 0.26 ns that the loop takes up |

## Divider and modulator

| Failure | Cause | Fix |
|---|---|---|
| Divider did not toggle | The prescaler latch was a clocked NAND, which gives AND | Clocked NOR of fout and sw |
| First fdiv edge anywhere in 32-63 fin periods | The later cells' latches came up in whatever state the operating point gave | A reset port on div23: fout high and modout low while rst is high |
| Seed not loaded under Verilator | Flip-flops start at zero and no reset edge is seen at time 0 | Every flip-flop resets to zero, and a flag picks the seed in the first cycle |
| 48-bit input vector corrupted in d_cosim | ngspice's glue code sets input bits with a 32-bit shift | Two input vectors of at most 32 bits |
| vlnggen left a library without a name | It names the library after .v sources only | The Makefile renames it |
| Loop simulation far too slow, about 1.2 s a simulated ns for the divider alone | 58 MOS a 2/3 cell of static latches with keepers, at about 10 µs a PSP device a Newton iteration | TSPC cell of 27 MOS with the gates merged into the stacks; the co-simulated divider runs 2.8 times faster |

## Whole loop

| Failure | Cause | Fix |
|---|---|---|
| The loop would have taken about 6 hours of CPU for 7.6 µs | About 700 PSP devices, about 10 µs each a Newton iteration, and steps of 20 ps forced by the transient's step argument | Pump legs 1-9 share one set of switches (208 to 62 MOS), the lean divider (298 to 143 MOS), reltol 2e-3 in the loop deck and no step limit below the reference edges; reltol 1e-2 stopped with a time step too small |
| Start-up bench stopped with a time step too small on rst | reltol 1e-3 in the deck | The kit's header settings (gear, reltol 1e-4) |
| No lock at typ, slow and slow_cold: the VCO ends 8.62 %, 4.78 % and 7.74 % high, with vctrl near 1.0-1.1 V | In the lean PFD each output is a NAND of its clock and its state node, so dn lasts only while fdiv is high, one VCO period, and falls before the reset. When fdiv leads, up then stays high until the next fdiv edge, so a lead raises vctrl and the loop runs to the rail. The cell was checked with clocks of 50 % duty, never with the divider's short fdiv pulse | Each flip-flop holds its output until the clear (PFD table above). The loop then locks at typ: 0.019 % from 403 MHz, lock time 3.18 µs, 1.19 mW, 2130 CPU s |
| Loop runs stopped with 'Timestep too small ... cause unrecorded' | Seen with trap (fast at 42 ns, typ at 4.13 µs), with `set xtrtol=7` under gear or trap (typ 1.65-2.22 µs, slow 3.29 µs, slow_cold 2.40 µs, fast 0.21-0.54 µs), and with trap and 200/500 ps bridge edges (fast, 1.81 µs). Without the modulator's XSPICE instances, gear with trtol 7 stops naming a node, ibias_reg (typ 0.70 µs, fast 0.40 µs) or rst (fast 1.61 µs). 100 fF on both bias pins did not remove them and itl4 = 100 changed nothing; gmin 1e-10, reltol 1e-3 or ideal bias sources each carried the typ case past 1.2 µs, where those short runs ended. Kit buffers driving ref and rst, under gear with trtol 1, stopped at fast at 2.86 µs. The cause is not found | Open. The loop keeps gear with trtol at 1, as in the first circuit. It runs to its end at typ, slow and slow_cold and stops at fast at 1.88 µs, so the row lock stays pending |
| Start-up sense pump read 45 % above nominal | The sense pump's dump side sank its current from the real vrep, whose buffer drives only 3-7 µA | The sense pump dumps into a bench copy of vctrl: 0.2 % from nominal at the end, at slow |
| Start-up settles at 5.58 µs at slow, against 5 µs | The pump current overshoots to 153 % of nominal while vreg rises, and the matching amplifier, with 10 pF on the replica node, takes about 2.5 µs to pull it back; vreg itself creeps into its 2 % band only at 3.3 µs | Open; the row stays pending |
