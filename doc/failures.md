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
| Pushing 40.6 MHz/V at typ, 92.9 at slow_cold, 55.0 at fast (first attempt at the push row) | The resistor trim of df/dvreg holds only at typ (+60 MHz/V, but +337 at slow_cold and -123 at fast), its loop is too slow for 2 MHz, and vreg/vdd is only -12.8 dB at 2 MHz with a loop gain of about 2.5 there | The start-up bench senses one copy of leg 0 on the wide lines instead of a whole cp (DR-22): 2.85 to 4.64 µs over the corners in CI |
| Second attempt at the push row: ring on its own rail fed by a shared cascoded source | A single uncascoded rail source gave 83 MHz/V at typ; with the cascode, df/dvreg fell to +39 MHz/V at typ, but Kvco rose to 200 MHz/V and the band search stalled in the transient operating point at fast | Not merged; the candidate needs the fast-corner start and a Kvco trim before vco_push can judge it |

## PFD, lean cell

| Failure | Cause | Fix |
|---|---|---|
| Reset pulse 474 ps at typ, 671 ps at slow, with TSPC flip-flops | The uq inverter drove both the reset gate and the upb inverter and was too slow | uq inverter and the state-clearing nmos enlarged |
| Pulse spread 2.2:1 from slow to fast with a shorter RC | Gate delay dominated the pulse | Output stages fall faster than they rise, and the RC lengthened again: 224-370 ps over the corners |
| up/dn mismatch up to 67 ps | The dn skew kept from the previous cell | Removed: up and dn within 7 ps |
| dn ended when fdiv fell, one VCO period after it rose, and the loop ran to the rail | Each output was a NAND of its clock and its state node, and the cell was checked only with clocks of 50 % duty | The second stage of each flip-flop is a static latch, not(state and (clock or output)), so each output holds from its clock's edge until the clear (43 MOS). `sizing/size_pfd.py` now drives fdiv with the divider's 2.48 ns pulse: reset pulse 229-382 ps over the four corners, up and dn within 6 ps, and the net charge has the sign of the lead at every corner for leads from 0.5 to 50 ns of either input. At zero phase the pump gives -6 to -13 fC, a static phase offset of 0.1 to 0.26 ns that the loop takes up |

## Divider and modulator

| Failure | Cause | Fix |
|---|---|---|
| Divider did not toggle | The prescaler latch was a clocked NAND, which gives AND | Clocked NOR of fout and sw |
| First fdiv edge anywhere in 32-63 fin periods | The later cells' latches came up in whatever state the operating point gave | A reset port on div23: fout high and modout low while rst is high |
| Seed not loaded under Verilator | Flip-flops start at zero and no reset edge is seen at time 0 | Every flip-flop resets to zero, and a flag picks the seed in the first cycle |
| 48-bit input vector corrupted in d_cosim | ngspice's glue code sets input bits with a 32-bit shift | Two input vectors of at most 32 bits |
| vlnggen left a library without a name | It names the library after .v sources only | The Makefile renames it |
| Loop simulation far too slow, about 1.2 s a simulated ns for the divider alone | 58 MOS a 2/3 cell of static latches with keepers, at about 10 µs a PSP device a Newton iteration | TSPC cell of 27 MOS with the gates merged into the stacks; the co-simulated divider runs 2.8 times faster |
| Loop deck over its budget of 300 PSP devices (317), the divider's 27 MOS a cell the largest share | Every node of the 2/3 cell had its own pull-up network | Cell of 22 MOS: xc, modout and xa ratioed against one weak PMOS load each, clocked by fin; the loop deck holds 292 |
| Whole divider drew 95.7 µA at typ, against 12.8 µA before (22 MOS, loads of l = 0.13, 0.25 and 0.25 µm) | The loads fight their pull-downs in a quarter to a half of all low phases of fin in every cell | Loads as long as the speed allows: 48 µA at typ, 75 µA at fast (div_cosim) |
| Divide by 3 only up to 2.0 × 403 MHz at slow with 0.5 µm loads on xc and xa (23 MOS) | xc's load is on the divide-by-3 path | xc's load is the short one, since it fights only in the one low phase a cycle in which modout rises |
| modout's load sized for a rise within a quarter of the half period came out at l = 0.18 µm and drew the most current | The rule left nothing to the stage that samples the node | Rise within half of the half period: l = 0.5 µm, and the cell still divides by 2 up to 2.3 × and by 3 up to 2.0 × 403 MHz at slow |

## Whole loop

| Failure | Cause | Fix |
|---|---|---|
| The loop would have taken about 6 hours of CPU for 7.6 µs | About 700 PSP devices, about 10 µs each a Newton iteration, and steps of 20 ps forced by the transient's step argument | Pump legs 1-9 share one set of switches (208 to 62 MOS), the lean divider (298 to 143 MOS), reltol 2e-3 in the loop deck and no step limit below the reference edges; reltol 1e-2 stopped with a time step too small |
| Start-up bench stopped with a time step too small on rst | reltol 1e-3 in the deck | The kit's header settings (gear, reltol 1e-4) |
| No lock at typ, slow and slow_cold: the VCO ends 8.62 %, 4.78 % and 7.74 % high, with vctrl near 1.0-1.1 V | In the lean PFD each output is a NAND of its clock and its state node, so dn lasts only while fdiv is high, one VCO period, and falls before the reset. When fdiv leads, up then stays high until the next fdiv edge, so a lead raises vctrl and the loop runs to the rail. The cell was checked with clocks of 50 % duty, never with the divider's short fdiv pulse | Each flip-flop holds its output until the clear (PFD table above). The loop then locks at typ: 0.019 % from 403 MHz, lock time 3.18 µs, 1.19 mW, 2130 CPU s |
| Loop runs stopped with 'Timestep too small ... cause unrecorded' | Seen with trap (fast at 42 ns, typ at 4.13 µs), with `set xtrtol=7` under gear or trap (typ 1.65-2.22 µs, slow 3.29 µs, slow_cold 2.40 µs, fast 0.21-0.54 µs), and with trap and 200/500 ps bridge edges (fast, 1.81 µs). Without the modulator's XSPICE instances, gear with trtol 7 stops naming a node, ibias_reg (typ 0.70 µs, fast 0.40 µs) or rst (fast 1.61 µs). 100 fF on both bias pins did not remove them and itl4 = 100 changed nothing; gmin 1e-10, reltol 1e-3 or ideal bias sources each carried the typ case past 1.2 µs, where those short runs ended. Kit buffers driving ref and rst, under gear with trtol 1, stopped at fast at 2.86 µs. The cause is not found | The loop kept gear with trtol at 1 until the rows below. The first circuit stopped at fast at 1.88 µs; the second circuit (pump, PFD, ring and regulator redesigned, drawn blocks extracted) runs to its end at every corner in CI, fast at 0.063 % |
| With `set xtrtol=7` the ring in the loop ran 1.1 % slow: the loop locked at 0.59 V of vctrl instead of 0.57 V at typ, and the lock time moved from 2.41 to 4.15 µs | At trtol 7 the step grows to about 60 ps, about 40 points a VCO period, and gear's error then slows the ring. An open-loop ring at vctrl 0.5 V in band 1 at typ gave 393.37 MHz with 5 ps steps, 392.60 MHz at trtol 1, 388.80 MHz at trtol 7 and 392.76 MHz at trtol 7 with steps of at most 40 ps | The loop runs at trtol 7 with a 40 ps step limit |
| With trtol 7 and the 40 ps step limit the loop stopped at 250 ns at typ, slow and slow_cold, 'Timestep too small', the step one rounding unit of the time | The reference's pulse source puts a breakpoint at each edge, and the time reached one rounding unit short of it; with the reference delayed by 0.01 ps the stop moved with it | The reference is shaped from a sine through tanh, with no breakpoints, 80 ps edges (10-90 %) |
| The loop bench gave no lock time at fast with trtol 7 (a measure error) | The ring's first edge came 1.7 ns after the reference's first edge, and the sliding mean began at that reference edge | The sliding mean begins at the first reference edge after the ring's first edge (a test in `tests/test_loop_figures.py`) |
| Start-up sense pump read 45 % above nominal | The sense pump's dump side sank its current from the real vrep, whose buffer drives only 3-7 µA | The sense pump dumps into a bench copy of vctrl: 0.2 % from nominal at the end, at slow |
| Start-up settles at 5.58 µs at slow, against 5 µs | The pump current overshoots to 153 % of nominal while vreg rises, and the matching amplifier, with 10 pF on the replica node, takes about 2.5 µs to pull it back; vreg itself creeps into its 2 % band only at 3.3 µs | The start-up bench senses one copy of leg 0 on the wide lines instead of a whole cp (DR-22): 2.85 to 4.64 µs over the corners in CI |

## Ring, level shifter and regulator, second circuit

| Failure | Cause | Fix |
|---|---|---|
| Ring rail at 0.85-0.95 V, above vreg, at slow_cold | Single wide fingers are weak in the kit's model | Fingers of at most 5 µm: rail 0.49 V at typ, 0.59 V at slow_cold |
| Kvco spread 1.35:1 over the corners | The cap_cmim node capacitors add their ±10 % to rppd's | The ring loaded by its own devices only: 1.19:1 |
| Kvco spread 1.74:1 | Band currents summed into the reference | The bands switch extra source legs of +12 % and +24 % |
| df/dvreg +187 MHz/V with the first cascoded source | The floor copy drained on the source's gate line, which follows vreg, and the start-up current followed vreg | The floor sinks through the V-to-I device, the start-up lets go once running, long copies: 21-28 MHz/V at DC |
| Rail source at the edge of triode (Vds 0.17 V against Vdsat 0.177 V) | Too small | Source twice as wide, cascode three times |
| df/dvreg 72-90 MHz/V at 2 MHz | The source's gate lags vreg by about ωC/gm of its diode, and the cascodes' gate-to-rail capacitance pulls the cascode line | 5.4 pF from the cascode line to vreg and a 100 µA reference: 41-54 MHz/V, still over the 30 planned (`vco_dfdvreg_2mhz` in `signoff/pending`) |
| Kvco 546 MHz/V at slow_cold | The floor copy in triode (0.10 V against Vdsat 0.146 V) | Wider V-to-I device and long copies: 269 MHz/V, a spread of 1.6:1 (`vco_kvco_spread`) |
| Regulator at fast: -4 dB of vreg/vdd at 2 MHz | The PMOS load cascodes in triode: a gate referenced to vss cannot serve both 1.08 V and 1.32 V; a 0.30 V tap made typ worse (-3 dB) | NMOS cascodes on the input pair, gates on the 0.68 V tap, the Miller capacitance into their source (DR-14 by topology rather than bulks): -14 to -18 dB at 2 MHz (`reg_psrr_2mhz`) |
| Regulator only -18 to -22 dB at DC at slow | vref followed vdd through the bench mirror's 1.2 MΩ output resistance | Cascoded bench mirrors for both pins; the cascode bias diode first ran at 20 times the density and sat at -1 V, and was resized |
| 44.9° at slow with the Miller capacitance raised from 4 to 6 units | Lower second pole margin | Kept at 4 units (+1.5 dB at 2 MHz given up) |
| reg_loop's clamp search failed at slow_cold in band 3 | It expected the ring current to rise with the clamp, and there it is flat | It takes the nearest point |

## Pump and bias, second circuit

| Failure | Cause | Fix |
|---|---|---|
| Pump transient bench: 5.5 % gain mismatch in narrow and 4.6 % in wide at 0.3 V, 7 cycles to recover from a setting change, at typ | 5 pF on vrep and the vrep buffer's tail switched with the setting: the buffer is slow (about 200 ns) and sinks about 7 µA, so vrep drooped about 50 mV in a 5 ns lead and the tail switch kicked the bias at the change | 20 pF on vrep and a fixed tail: 0 cycles, 3.2 % |
| 3.7 % with 60 pF on vrep | An ideal vrep gave 0.28 % and one 15 mV off gave 0.45 %: what spoils the gain is vrep's offset drifting from cycle to cycle | Each lead sits between cycles of zero lead and is taken against their mean |
| Charge per cycle off by up to 0.3 fC | A trapezoid over the saved points is too coarse | The simulator integrates the output current on a capacitor |
| Switch gates reach 10/90 % in 108-232 ps at slow_cold, not about 100 ps | The PFD's own edges dominate; skewed buffer sizes did not help | PFD outputs resized (PFD table below) |

## PFD of 39 MOS

| Failure | Cause | Fix |
|---|---|---|
| Reset pulse 514-739 ps (35 MOS, up driven from the state inverter that also fed the reset gate) | up carried the latch, the reset gate and the pump's switch gates at once | uq feeds only the reset gate and the latch; up and upb come from uqb in one stage each, an inverter and a pass gate (39 MOS) |
| Reset pulse 221-411 ps with a light load, a spread of 1.87:1 | Gate delay dominates the reset loop and spreads about 2.2:1 from slow to fast | Stronger latch pull-up, reset gate and state inverter, then the RC retuned |
| Pump gain mismatch 5.1 % at typ and 6.6 % at slow on the pump's local gate buffers (cp_pulse) | The outputs (2 µm) were too weak for the buffers' inputs, about 25 fF, so the short pulses at leads of 0.2 ns were not fully formed | Output inverter 4/6 µm, pass gate 3/6 µm, latch stack 6 µm: 1.2 to 2.9 % on the schematic |
| Net charge of the wrong sign at a lead of 0.05 ns at fast | The pump's switching charge, up to +3.8 fC at zero lead, outweighs the lead's 2.5 fC | The PFD bench judges the sign from 0.1 ns; the zero-lead charge is printed |
| Extracted reset pulse 248-448 ps (rppd l = 14.5 µm) | The drawn PFD's wiring, 199 fF in all (uqb 28 fF, dqb 27 fF, clr 24 fF), adds gate delay | rppd l = 9 µm: 197-405 ps, still outside 200-400 ps |

## Drawn pump, PFD, bias and filter

| Failure | Cause | Fix |
|---|---|---|
| Every port shorted in the first LVS | Tracks packed together were later stretched to their spines and overlapped | Spines placed before the tracks are packed |
| DRC M1.d | Via pads 0.29 µm square (0.084 µm²) | 0.31 µm |
| DRC MIM.e and TM1.b | The 58 µm capacitor's top plate sits 0.02 µm inside the MIM, so the tab stopped short of it | The tab overlaps the plate by 1 µm |
| DRC NW.b and NBL.b | Facing n-taps of adjacent row pairs | A 2.2 µm gap |
| DRC M4.b | Spines wider than the straps | The same width |
| Script failures passed silently | `klayout -r` swallows the text of `sys.exit` | The script prints to stderr and exits 1 |
| Endless finger search on the bias | 22.4 µm in 3 fingers is off the 10 nm grid | The search is bounded and rounds within 0.1 % |
| Extracted loop of 456 transistors | Magic's netlist has one device per finger | The extracted netlist is merged finger by finger (`make extracted`), so the loop keeps the schematic's device count |
| Extracted pump: cp_pulse gain mismatch up to 34 % at typ, 22 of 24 figures over 4 % | The error lies in the 0.2-1 ns span of leads (narrow, 0.7 V, typ: up gain 4.53 µA against 6.30 µA for dn), while the 1-5 ns span agrees within about 5 %; with the extracted PFD and the schematic pump it is 1.9 % at typ, so the drawn pump is the cause | Tried and not enough: the PFD re-planned and its reset loop resized (32.8 %); leg 0's gate buffers three times stronger, against 33 fF of wiring on their outputs (32.0 %); 1.9 pF on each cascode line inside cp, since leg 0's out-switch gate couples 2.8 fF to vbnc, which the bias cell feeds through 52 kΩ and 0.15 pF (26.9 %, not kept). Then located by runs of the bench on copies of the extracted netlist with capacitor groups removed (below) |
| The same, located: with the pump's wiring capacitors removed the figure is 0.22 % (narrow, 0.7 V, typ); leg 0's internal nodes alone reproduce 33.05 % | Switching nets beside the legs' cascode source nodes (the NOR inner nodes 5.7 fF each to pa0, the dump gate to na0 and nd0) kicked them at each edge, and they recovered through the cascode over about 1 ns; about 30 fF of spine on each of leg 0's gate nets and 4 fF between the up and down switch gates left the gates short of their rails within the 0.3 ns reset pulse; at low output voltage the out switch is saturated and its switch node pu0 follows the gate, so pu0's 23.4 fF emptied into out after each pulse (about 0.3 % a fF) | Switch rows of both kinds share one channel, so no switch gate needs a spine (leg 0's gate nets 9 to 11 fF); each side's switch gates on tracks of their own with grounded tracks between the classes; leg 0's cascode at the centre of its row, still common-centroid; pu0 and nd0 on the outermost tracks, shielded, 8.6 and 5.4 fF. Worst figure 5.08 % (slow, narrow, 0.3 V), 22 of 24 figures within 4 % |
| The same after the fix: 5.08 % in narrow and 4.94 % in wide, at slow and 0.3 V | Scaling the wiring on the up side's gate nets (pog, pdg) to 0.3 gave 3.5 % in wide, the down side's 5.4 %, so short up pulses carry too much charge. The largest load on pog is not its track but its coupling to out (16 fF), since a short switch's gate strap runs 0.5 µm beside its drain strap | Tried and not kept: legs 1-9 switch fingers in contiguous groups with leg 0's buffers three times stronger (pog 47 to 44 fF; narrow 2.74 %, wide 5.15 %); the legs' NAND at 18 µm in two fingers (wide 3.80 %, narrow 5.86 % at slow, since the NAND's gates load up and dn in narrow too); leg 0's inverters and the NAND and NOR enables stronger on top of that (narrow 4.38 to 4.78 %). Still open (`cp:spec:cp_gain_mismatch`): the gate strap moved off the drain side, and the NAND and NOR driven from a small pre-inverter, are not tried |
| The same, gate straps: 5.08 % at slow, narrow, 0.3 V | Each short out switch's gate strap ran beside its drain strap, so the gate coupled to out (pog 17.0 fF, nog 9.5 fF) | Every out switch strapped beside its source (`signoff sim signoff/cp.toml cp_pulse --corner slow`): pog to out 0.5 fF, but pog to pug rose from 5.3 to 19.6 fF and the wide setting reached 10.6 % at 0.3 V, so it was not kept. Leg 0's two out switches alone strapped beside the source: slow 4.73 % (wide, 0.3 V) and 2.90 % in narrow, typ 2.93 %, slow_cold 2.26 %, fast 1.96 %, kept. Adding the legs' dn out switch (nog) gave 4.88 %, not kept |
| A pre-inverter before the legs' NAND and NOR moved the worst case at slow from wide (3.09 %) to narrow at 0.3 V (4.24 %) | In narrow only leg 0 conducts, and its inverters from the PFD lines left short up pulses short of charge; on copies of the extracted netlist, removing all of up's wiring gave 2.74 % and 5 fF more on up and dn or on upb and dnb made it worse (4.46 and 4.81 %), so it is the edge of leg 0's inverters, not the lines' total load (likely, not isolated) | Leg 0's inverters 1.4/3.2 µm (was 0.7/1.6), pre-inverters 1.1/2.8 µm and the NAND's series NMOS at 9 µm, which the PFD no longer sees: 3.04 % at slow (wide, 0.3 V), 2.16 % typ, 2.15 % slow_cold, 1.61 % fast (`signoff run signoff/cp.toml`). Tried and not kept, at slow in narrow and wide at 0.3 V: the PFD lines weighted 5 in the placement (4.35, 3.54 %), pre-inverters 0.9/2.3 µm (3.96, 4.90 %), pre-inverters 1.1/2.8 µm with leg 0's inverters unchanged (3.96, 3.75 %), leg 0's inverters 1.0/2.3 µm (3.32, 3.86 %), the NAND's PMOS at 10 µm on the final design (3.13, 3.28 %) |
| PFD reset pulse 400.1 ps at slow after the pump change, against 400 ps | The lighter pump inputs let the reset loop run slower | Reset delay rppd 23.4 µm instead of 24.6 µm: 224.6 to 391.2 ps over the corners |
| The pump bench's run at typ stopped on 'time must rise strictly' | wrdata's default 8 digits merged time points closer than 10 fs | The deck sets numdgt to 12 |
| A planted fault's build failed in CI with FileNotFoundError on /tmp/rfpmosHV_code_pre.py | The kit's PCell library writes a fixed-name file into the temp folder, and two fault builds ran KLayout side by side | Every KLayout run in the Makefile gets a temp folder of its own |

## Modulator flow

| Failure | Cause | Fix |
|---|---|---|
| Routing stalled on one Metal3 spacing violation for 17 iterations, pin seed[10] against VDD | Side pins on Metal3 meet the via stacks from each cell rail up to the power ring | Pins on the top and bottom edges only |
| Clock root fanout of 16 against the Liberty limit of 8 | With CTS_BUF_DISTANCE 100 no buffer went in at the tree's branch points | CTS_BUF_DISTANCE 50: a tree four deep |
| The clock's fall moved to 39.7 ns after global routing | The flow's write_ref_sdc step redefines the clock without its waveform | `flow/clock.tcl` reads the SDC again after global routing |
| 11 density violations (Activ, GatPoly, Metal1-5 global, Metal1-3 800 µm coverage) although the flow's metal fill ran | No Activ or GatPoly fill in the flow; fill cells carry little Activ; the stock metal fill keeps 1.0-1.2 µm clear and lays 2 × 5 µm shapes on one raster | Decaps before detailed routing, the kit's Activ, GatPoly and metal fillers on the final GDS, a denser fill.json and gap fill (`flow/fill.py`), so density violations count as route violations and are 0 |
| Placement stopped with DPL-0002, a 19-site gap, when placing decaps alone | decap_8 and decap_4 cannot close every gap | fill_2 and fill_1 go in the same call |
| The kit's fillers filled nothing on the block | They fill only inside the holes of an edge-seal ring | `flow/fill.py` adds a temporary ring around the die and removes it before writing |
| FILL_CONFIG in config.mk had no effect | The platform sets it with `=` after the design's config | Set on the make command line |
| A second `make drc` undid the fill | The merged GDS has a phony prerequisite and is rebuilt on every make call, then copied over 6_final.gds | `make -o 6_final.gds drc`, with the old report deleted first |
| Metal2 held at 30.7 % (M2.j, M2.k) after the fillers | Both fillers place squares on one raster for the whole die, which misses the channels between vertical Metal2 routes | Gap fill aligned to each free polygon: 36.35 % |
| Fill script errors went unnoticed | `klayout -zz` exits 0 on Python's SystemExit | RuntimeError, which exits 1 |

## Quieter rail source for the ring (not landed)

| Failure | Cause | Fix |
|---|---|---|
| L(1 MHz) -82.0 dBc/Hz at typ, rail current noise 322 pA/√Hz at 1 MHz (`vco_noise`) | The ring's frequency follows its rail current at about 350 MHz/mA, and the first circuit copied a 3.8 µA Vgs/R branch to the rail with a gain of about 308 and no filter | A PMOS floor source degenerated by 0.12 V, its gate filtered to vreg by rppd and cap_cmim and precharged while rst is high, only the vctrl share through a 1:1 mirror, the band legs switched in their drains: 14.4 to 16.3 pA/√Hz and -107.1 to -110.4 dBc/Hz at the four corners. Not landed, see the last row |
| Floor current a third low with a 10 MΩ, 41 pF filter | The floor devices' gate leakage, 1.5 to 5 nA on 4000 µm², dropped 81 mV across the filter resistor at typ | 3 MΩ, 82 pF and a quarter of the gate area; 4 to 14 mV remain |
| Ring noise counted at -100.5 dBc/Hz | The first estimate applied out_q's impulse sensitivity to the ring's PMOS, whose noise flows between the rail and out_q | The difference of the two sensitivities: -115.3 dBc/Hz |
| Rail noise read far too low | In the ring-less copy the ring nodes floated, the operating point fell back to a transient one and left the filtered gate at vreg | The copy holds those nodes through 1 MΩ, and the bench fails on any fallback |
| No band at slow_cold, Kvco spread 1.74:1 | Band steps of 7 to 8 % and a vctrl share that did not follow the band | Band legs carry a share of the vctrl current too, steps of about 9 %: 1.09:1 at the locked corners |
| At rst's fall the filtered gate was 0.15 V high at slow_cold | The precharge diode ran at 2.5 times the floor diode's current while the reference was still settling | Ten times the current; at slow the VCO still ran at 95 MHz after rst in the start-up bench (5.995 µs, the row missed) |
| The loop locked at typ (0.073 %) but C1 drifted from 0.51 to 0.38 V over the 7.3 µs run, lock time 4.69 µs against the model's 2.12 µs | The precharge diode and the filtered diode differ by the leakage drop and by the reference's settling, so the loop ran on another ring than the one that its band search and the model measured with rst low, and one whose floor relaxes with the filter's 0.3 ms time constant | Not fixed: the corners circuit's source is kept. A fix needs a floor whose value at rst's fall is its settled one, for example a precharge taken from the filter's own input through a bypass and a gate leakage that drops millivolts or less |
| Third cut: the precharge diode differed from the floor diode by 2.5 mV, and the floor gates' leakage (1.6, 2.8 and 5.3 nA on 1291 µm² at slow, slow_cold and fast) dropped 4.7 to 16 mV across the 3 MΩ filter, so the floor's gate sat 3 to 13 mV off its settled value at rst's fall | The precharge diode, resistor and sink were scaled by width, not copies, and the filter resistor was large against the gates' tunnelling current | Precharge as a tenfold copy (m = 10) of the floor diode, its resistor and sink, with a 40 µm rst switch; floor devices at L = 0.5 µm (348 µm² of gate); 680 kΩ filter: the floor's gate within 1.3 mV of its settled value with rst high at the four corners (operating points of the VCO harness with rst high and low), and the start-up bench met at slow (4.007 µs, `signoff sim signoff/curlo.toml startup --corner slow`). Not landed, see the next row |
| Third cut's noise: L(1 MHz) -106.8 dBc/Hz, -80.9 at 100 kHz, 1/f³ corner 239 kHz at typ, rail current noise 33.7 pA/√Hz at 100 kHz (`vco_noise` at typ, `signoff sim`); with xmx and xmpd at L = 2 µm, -107.5 and -82.4 dBc/Hz | The shorter floor device has four times the 1/f noise (17.9 pA/√Hz at 100 kHz against 10.9), and the lower filter resistor passes more of the reference's noise (xmpd 9.1 to 13.6 pA/√Hz against 3.0) and more of its own (11.2 against 5.1). The leakage drop grows as gate area times resistance while the filter's attenuation falls as that resistance, so with 82 pF neither end of the trade meets both | Not fixed. The VCO's share of the model's jitter at typ is 25.6 ps for the first and 18.5 ps for the second (the narrow loop of `model/linear_loop.py` with the filter and pump of the CI run's `model_noise` at typ and the cut's Kvco of 188 MHz/V), against 13.7 ps for the cut of the rows above (its precharge left aside) and about 11 ps that the 20 ps row leaves; MASH alone gives 15.1 ps at that Kvco. A way on needs the vctrl mirror degenerated (xmr and xms give 11.9 and 10.6 pA/√Hz at 100 kHz), which the triode margin of xmc at vctrl 0.75 V and slow_cold (0.09 V) does not allow at the present vreg, and a filter capacitor of about twice the 82 pF |

## Level shifter at the crossings

| Failure | Cause | Fix |
|---|---|---|
| No lock at ff, 1.32 V, 85 °C: the loop gave no fdiv edge in 7.3 µs and pumped vctrl to 1.318 V (`signoff sim signoff/crossed/curlo.toml loop --corner fast_hot_high` on the cross-coupled shifter); the divider missed edges at 7 of 20 band and vctrl points (`vco_chain`, same corner) | The ring reaches 403 MHz on a rail of about 0.38 V there, and the cross-coupled shifter's input NMOS (3/0.25 µm), driven by that swing alone, could not pull na or nb below the hold of PMOS driven by the whole 1.32 V. Driven by two trapezoid phases at 403 MHz (a deck of the cell alone, not kept) it flipped only from about 0.41 V at that corner and only above 0.5 V at slow_cold, where the ring swings 0.6 V, so its margin was thin everywhere. No bench combined ff with 1.32 V and 85 °C | A current-mirror shifter: in_p's NMOS sets a current that a PMOS mirror copies into nb and in_q's NMOS pulls nb down, so both edges follow the ring's own swing; inputs at L = 0.5 µm, which conducts more per µm than 0.25 µm below 0.45 V in this kit. With the same ideal phases it flips from below 0.3 V at ff, 1.32 V, 85 °C and from about 0.43 V at slow_cold. The crossing is a corner of `signoff/crossed/`, and `vco_chain` with its row `chain_divide` checks the divider through lvlup in every band at vctrl 0.3 to 0.7 V: no failing point at the four locked and five crossed corners, lvlup at most 56.2 µA, and the loop locks at ff, 1.32 V, 85 °C (0.050 %, `doc/crossed_corners.md`) |
| `vco_chain` stopped at slow_cold on its first run with the divider, 'Transient op failed' | The divider's cells had no reset, so the operating point had no single state to find | The divider is held in reset for the bench's first 20 ns |
| `vco_chain` stopped at slow_cold, band 0, vctrl 0.3 V, with 49 ring cycles in the window | The ring runs at 150 MHz there, and the bench asked for two whole fdiv periods | A point needs as many fdiv edges as its ring cycles call for, one at least |

## Behavioural model and its benches

| Failure | Cause | Fix |
|---|---|---|
| The model's lock time 2.66 µs against the transistors' 2.24 µs at typ, 18.7 % | During acquisition the pump delivers 20 to 40 % more charge per pulse than its DC current (1.51 pC for a 25.3 ns lead at 0.58 V against 1.26 pC), because the matching amplifier's output vbp falls by up to 38 mV while the replica node follows vctrl's steps over about a microsecond | Not modelled: a linear step-response kernel of the bias, taken from a 0.1 V step, moved the model's lock time to 2.94 µs, and the response is not linear in the step |
| lock_time_agreement 25.05 % at typ in the clean CI run of d1d8c0e (model 2.83 µs against the transistors' 2.26 µs; 7.2 to 10.1 % at the other corners) | From C1's and vctrl's voltages in that run, the pump gave 1.18 to 1.67 times the charge of its DC current in each of the first eight reference cycles and 0.6 to 0.9 times from 1.15 to 2 µs. The matching amplifier's pair sees vctrl's pulses at once while the replica node rep follows on its 6.2 pF over about 0.2 µs, so the up current carries a memory of vctrl that the DC table did not. The model's margin had also rested on its VCO curve, which reads 0.24 to 0.37 % above the ring in the loop (the macro's 5 fF ring wires are not in the VCO benches' harness, -0.2 %, and the loop deck's reltol of 2e-3 slows the ring by 0.15 %); the current-mirror shifter's heavier input took 0.6 % off both, and with the same start the model's lock time moves by about 0.1 µs for each 0.3 % of curve | The model's up current follows vctrl and rep on grids of DC runs with rep held (output 0 to 0.9 V, rep 0.2 to 0.9 V), rep moves with the replica's net current on its capacitance from an AC run, and it starts from the transistor run's rep at the first fdiv edge: 12.3 % at typ, 2.2 % at slow, 0.4 % at slow_cold and 2.5 % at fast (`signoff sim signoff/curlo.toml loop`, the same transistor runs). The curve was left as measured: scaled by 0.9964 in a copy of the model with rep started at its DC value, typ reads 24 %, because from 2.4 to 3.5 µs the transistors' 16-cycle mean runs 0.06 to 0.2 % high and the model's 0.2 to 0.25 %, either side of the window's edge (DR-26) |
| vco_phase_noise at slow read -76.6 dBc/Hz after the level shifter changed (-82.6 before), with df/dI at 606 MHz/mA against 294 to 350 at the other corners (CI run of d1d8c0e) | The running point's rail current was a plain mean of the simulator's samples, which crowd at the ring's edges where the current peaks, so the mean moved with the step pattern: a 20 mV step of vctrl read 5.5 µA of current for the same 3.3 MHz where whole periods give 10.4 µA. The same mean stood in reg_loop's running current and model_noise's regulator load | measure.period_mean weighs time over the ring's whole periods (vco_harness.running_means), in vco_noise, model_noise and reg_loop: df/dI 319 MHz/mA at slow with either shifter, and vco_phase_noise -82.1 dBc/Hz there (`signoff sim signoff/curlo.toml model_noise --corner slow`) |
| A module named loop in model/ hid the loop bench in the tests | Two modules of one name on the path | The phase-domain model is model/linear_loop.py |
| model_noise read a noise plot that did not exist | ngspice numbers noise plots by a counter shared with the other analyses | Each deck uses `setplot previous` after its noise run |
| The regulator's noise load drew 61.8 % less at slow_cold than the running ring | The ring at its DC point | The ring node is clamped at the running current, as reg_loop does: within 0.2 % |
| The regulator's share counted the bench's bias mirror and the VCO's devices | One `.noise` output for everything upstream of vreg | A second run with the bias pin fed by a noiseless source splits the regulator's own noise from the bias pin's |
| vco_noise failed at the lock vctrl at typ | A run with injected charge can end with one edge more than the undisturbed run | A single surplus last edge is dropped |

## Regulator, quieter first stage

| Failure | Cause | Fix |
|---|---|---|
| The regulator and the bias pin gave 9.5 and 13.2 ps of the model's jitter at typ (with the rail source that did not land) | The first stage's mirror load and the reference filter's 400 kHz pole let the load's noise and the bias pin's through | A 7.8 MΩ and 3.8 pF reference filter near 5 kHz, bypassed by a transmission gate while rst is high; pair 24/4 µm without degeneration, load 80/4 µm; divider 150 kΩ: 3.7 and 2.0 ps, vreg noise 162 to 55 nV/√Hz at 100 kHz |
| vref 5 % low at rst's fall at slow_cold with a 23 pF, 2 MΩ first cut | 23 pF charged through the tap's 69 kΩ and a switch with 0.44 V of drive | 3.8 pF behind 7.8 MΩ and a 4/8 µm gate: 0.5 % low at the release |
| Quiescent current 51 µA against 40 µA | Without degeneration the tail current nearly doubled | Tail resistor 62 µm: 37.6 µA with the 10 µA pin |
| vreg 20 mV high with a 10/4 µm load | nt fell to 0.44 V and the cascode xm5 went into triode | 80/4 µm |

## Regulator, compensation

| Failure | Cause | Fix |
|---|---|---|
| reg_stability read 72.6° at typ and 72.4° at fast while the regulating loop had 42.9° and 33.6° (band 0), and vreg peaked 2.9 and 5.2 dB over its low-frequency response for a source in series with xm1's gate | `reg_loop`'s probe sat between the pass device's drain and vreg, which also opens the local Miller loop (vreg, xcc, d2, xm6, o, the pass device); that loop's return ratio dominated there and crossed at 7 to 8 MHz | The bench breaks the loop at xm1's gate with xcc in place, by Middlebrook's double injection, and prints the closed loop's peaking from xm1's gate and from vref: 42.9° at typ, 33.6° at fast, 53.5° at slow and 47.5° at slow_cold on the old compensation (`signoff sim signoff/curlo.toml reg_loop`, each corner) |
| 33.6° at fast and 42.9° at typ at the feedback input | The 80/4 µm mirror load's pole, gm 0.15 to 0.19 mS against 4.4 to 4.8 pF of gate, sat at 5.5 to 6.3 MHz, only about twice the crossover gm1/Cc of 2.8 to 3.9 MHz, and the pair's resistor tail sends about 60 % of fb's signal through the mirror | Mirror at 40/2 µm, the same W/L and headroom, with its pole at 22 to 26 MHz, and 6 pF of Miller capacitance for a crossover near a tenth of it (2.2 MHz at typ, 3.3 MHz at fast): 60.3° at fast, 67.5° at typ, 73.8° at slow, 69.7° at slow_cold, no peaking above 0.3 dB; vreg/vdd at 2 MHz -19.2, -22.2, -15.4 and -17.1 dB, 1.6 to 2.5 dB better (`signoff sim`, `reg_loop` and `vco_push`, each corner) |
| Tried and not kept, at fast | A nulling resistor in series with xcc (2, 5 and 10 kΩ) raised the crossover and the Miller loop's peaking, 5.3° with 10 kΩ; the mirror alone at 20/1 µm gave 47.9° with 24 % more vreg noise at 100 kHz; 8 pF of Miller capacitance alone gave 60.4° but vreg/vdd at 2 MHz 1 dB worse; the 40/2 µm mirror with 5 pF gave 53.2° | The 40/2 µm mirror with 6 pF, above |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| vco_push and vco_ref_loop stopped with UnboundLocalError after the VCO benches' helpers moved to `benches/vco_harness.py` | `band, found = band.search(...)` bound the module's name to the searched band | The module is imported as band_search, as in the loop bench |

