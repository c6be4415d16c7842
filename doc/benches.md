# Benches

The specification benches are plain ngspice decks in benches/, one a figure family. Each instantiates `gatebias` by name as Xdut, takes its supply from {vdd}, its ladder top from {vref} and its bias setting from {ib}, and drives the code and enable inputs at {vdd} levels. signoff runs them on the extracted block at every corner once the block is laid out. Until then it runs them on the `gatebias` schematic, the ladder_dac cell (ladder, switch tree and code inverters) driving the buffer, and judges each row as ROW/schematic. The loop bench is the exception, because it opens the loop at the buffer's inn port. It instantiates `ladder_dac` and `buffer` and wires them as `gatebias` does, so that inp is driven through the ladder and the tree, whose 250 kOhm tap meets the pair's gate capacitance inside the loop (design review, RR4). The ladder_dnl bench instantiates `ladder_dac` alone, which is laid out, so it runs on the extracted ladder_dac. The ota_loop bench instantiates the `ota` alone, with its bias current from an ideal source, so that its margin is known on the extracted ota before the buffer is whole.

| Bench | Cell | Prints | How |
|---|---|---|---|
| supply | gatebias | idd_total, and idd_code where it is greatest | operating point at each of the 16 codes with en high; the greatest of -(I(vdd) + I(vref)) in uA, because ngspice reports a delivering source as negative |
| dc | gatebias | dnl_max, inl_max, dnl_dac_max, and dnl_worst, dnl_dac_worst (signed), lsb_mv, v0_mv | operating point at each code; the LSB is (V15 - V0)/15 at out, and for dnl_dac_max the same at v(xdut.dac); INL against the line through codes 0 and 15 |
| offset | gatebias | vos_abs, and vos at codes 1, 8 and 15 | operating point; v(out) - v(xdut.dac) in mV |
| noise | gatebias | vn_100k, vn_int | .noise at out, code 8, {cload} on out; the density at 100 kHz from a run at that frequency alone, and onoise_total of a second run that spans exactly 1 kHz to 1 MHz |
| loop | ladder_dac and buffer | pm, and a0, ugf and pm at codes 1, 8 and 15 | the code inputs set ladder_dac's tap, whose dac drives inp; a 0 V source with an AC stimulus in series between out and inn; the loop gain is -v(out)/v(inn), a0 is read at 10 Hz and pm is 180 degrees plus its phase where it falls through 0 dB |
| step | gatebias | t_settle, t_up, t_down, end_error | code 0 until 20 us, 15 until 40 us, then 0, with {cload} on out and the rule below |
| startup | gatebias | t_ready, t_ready_en, t_ready_slow, vout_en_low, end_error, and each case's own end error | the three cases below at code 8, with {cload} on out |
| psrr | gatebias | psrr_1m, psrr_1m_code, psrr_100k, psrr_1k, and psrr_1m and psrr_100k at each code | AC of 1 V on vdd at every code from 1 to 15, {cload} on out; every high logic input (code, en, ib) is a copy of vdd; -20 log10 of v(out), the least over the codes (doc/psrr.md) |
| ladder_dnl | ladder_dac | dnl_max, and dnl_worst (signed), lsb_mv, v0_mv | operating point at each code with dac unloaded; the LSB is (V15 - V0)/15 at dac |
| ota_loop | ota | pm, vos_abs, and pm, vos, a0 and ugf at codes 1, 8 and 15, ibias_ua | the ota as a follower from an ideal input, its bias current sunk from ibias by an ideal source (below); an operating point for vos = v(out) - v(inp) in mV, then the loop gain as in the loop bench |

A bench prints no figure when an operating point fails at one of its codes, so the row fails rather than judging fewer codes.

Every deck on gatebias or the buffer that needs an operating point (supply, dc, offset, noise, loop and psrr) goes straight to gmin stepping and lets ngspice's transient start run 200 us (`optran 0 1 1 100n 200u 0`). Direct iteration fails at most points of this circuit. With the filter's 49 half-length strips of an intermediate sizing the dc bench at ss_cold, code 11 was left by it in a state that sank gmin and source stepping too, and ngspice fell back to its transient start. That start ends at 10 us by default, before the settle flag has charged, so the point was taken with the bias-line filter bypassed, out sat 5.7 LSB off its code and the dnl row failed on a state that the circuit does not hold at DC. Going straight to gmin stepping gives 0.0057 LSB there, as before the change. The longer start only matters should a point fall back again, and it then lands near the settled state rather than on the bypassed one. It is not exact: at ss_cold, code 11, a 200 us start read the supply current 16 nA above the converged point.

## End value against the code

A stuck or latched output settles too. If the reference never leaves its zero-current state, out sits near 0 V and reaches its own final value at once. The latch found in the plan's probe, with out held 0.18 V below vss after a step to code 0, also counts as settled. Both benches therefore compare the end value of out with the code's ideal value, k x vref/16. When the two differ by more than 0.25 LSB, the bench prints no t_settle or t_ready, so that the row fails, and it prints the difference as end_error (in LSB) in every case.

| Figure | Bench | Limit |
|---|---|---|
| step.end_error | step | 0.25 LSB, worse of the 0 to 15 and 15 to 0 steps |
| startup.end_error | startup | 0.25 LSB, worst of the start-up cases below |

## Start-up cases

A fast vdd ramp couples charge into the mirror gates and can start the reference even when the start-up branch is too weak or only works on a supply edge. The startup bench therefore runs three transients at code 8, each timed from its own enabling event. The inputs en, ib0, ib1 and d3 follow vdd, and en is gated by a control source in the enable case.

| Case | Stimulus | Timed from | Band around | Figure |
|---|---|---|---|---|
| fast ramp | vdd ramps from 0 in 1 us, en high | the start of the ramp | the final value at 39.9 us | t_ready |
| enable | vdd steady, en low for 20 us, then en rises | the en edge | 8 x vref/16 | t_ready_en |
| slow ramp | vdd ramps from 0 in 10 ms, en high | the end of the ramp | 8 x vref/16 | t_ready_slow |

Each time is the instant from which out stays within 0.5 LSB of the value named, and every time limit is 20 us. The fast ramp follows the startup row's own words (its final value), and its end value must still be within 0.25 LSB of 8 x vref/16 for a time to be printed. In the slow ramp out is settled before the ramp ends at every corner, so t_ready_slow is printed as 0. The en-low hold is read in the enable case: vout_en_low is the largest |v(out)| over the last 5 us before en rises, in mV, and must stay within 1 mV of vss. The slow ramp runs with a 1 us step limit, and ngspice shortens the step where out moves.

## Figures on the schematic

Run: `signoff run signoff/gatebias.toml` on commit 496330e, 2026-12-21, on 8 cores. All rows on the `gatebias` schematic, and phase_margin on ladder_dac and the buffer wired as gatebias. Each cell is the row's worst figure at that corner, over the four settings for phase_margin and psrr_1m_settings and over the 40 mismatch samples at tt for the two Monte Carlo rows. startup_ib0 and startup_from_en_ib0 are at ib = 0, and every other row is at the default setting, ib = 1. doc/bias_filter.md gives the rows before the bias-line filter, and doc/psrr.md the rejection before the pair's well moved.

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| supply_current | uA | at most 8 | 6.34 | 6.52 | 6.33 | 6.22 | 4.94 |
| dnl | LSB | at most 0.25 | 2.5e-03 | 5.7e-03 | 3.2e-03 | 6.0e-03 | 0.0273 |
| dnl_mc | LSB | at most 0.25 | 0.059 |  |  |  |  |
| offset | mV | at most 6 | 0.176 | 0.185 | 0.0933 | 0.287 | 0.686 |
| offset_mc | mV | at most 6 | 2 |  |  |  |  |
| noise_100k | nV/rtHz | at most 200 | 108.3 | 90.4 | 138.1 | 88.1 | 152.3 |
| phase_margin | deg | at least 55 | 75.8 | 82.8 | 78.8 | 70.6 | 70.5 |
| settling | us | at most 5 | 1.82 | 1.83 | 2.3 | 1.62 | 2.49 |
| startup | us | at most 20 | 5.89 | 8.96 | 6.83 | 5.09 | 5.4 |
| noise_integrated (stretch) | uVrms | at most 150 | 94.4 | 79.1 | 111 | 82.7 | 123.1 |
| psrr_1m (stretch) | dB | at least 30 | 35.3 | 34.2 | 37.6 | 33.8 | 41.2 |
| inl (stretch) | LSB | none | 3.1e-03 | 5.7e-03 | 3.2e-03 | 6.0e-03 | 0.0352 |
| settling_end_value | LSB | at most 0.25 | 6.2e-03 | 3.0e-03 | 2.8e-03 | 9.3e-03 | 0.0224 |
| startup_end_value | LSB | at most 0.25 | 4.7e-03 | 4.6e-03 | 2.0e-03 | 6.6e-03 | 0.0465 |
| startup_from_en | us | at most 20 | 4.24 | 5.52 | 4.89 | 3.45 | 3.94 |
| startup_slow_ramp | us | at most 20 | 0 | 0 | 0 | 0 | 0 |
| en_low_hold | mV | at most 1 | 1.6e-05 | 1.2e-06 | 2.7e-04 | 4.0e-05 | 1.9e-03 |
| startup_ib0 (stretch) | us | none | 9.3 | 12.0 | 10.5 | 8.07 | 8.05 |
| startup_from_en_ib0 (stretch) | us | none | 7.22 | 8.79 | 7.9 | 6.08 | 5.16 |
| psrr_1m_settings (stretch) | dB | none | 33.5 | 34.2 | 37.6 | 33.0 | 35.3 |

Every binding row is met on the schematic, and so are the noise_integrated and psrr_1m stretch rows. psrr_1m is the least over codes 1 to 15, at code 9 at every corner. The rows startup_ib0, startup_from_en_ib0 and psrr_1m_settings gate nothing and print figures for the datasheet.

Against the same rows on the schematic of commit dfdca27, before the pair's well moved (the table of the previous version of this page), the noise at 100 kHz is 0.1 to 2.6% higher (152.3 against 148.5 nV/rtHz at ff_hot), the integrated noise moved by -1.0 to +0.8%, and the supply current by at most 0.02 uA. A noise run of the noise bench on the schematic of dfdca27 with only the pair's bulk moved to cs gave 152.8 nV/rtHz at ff_hot, and the narrower PMOS mirror of commit 496330e takes some of that back.

Phase margin in degrees through the ladder, the row's bench, with the buffer's loop from an ideal input (benches/studies/loop_ideal_input.sp on the buffer schematic of the same commit, run by jonlay.sizing.benchrun) in brackets. The ladder's tap and the pair's gate capacitance cost up to 12.8 degrees (ff_cold, ib = 3), and the least falls from 71.6 to 70.5 degrees.

| Setting | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ib = 0 | 75.8 (78.5) | 82.8 (86.7) | 78.8 (80.7) | 70.6 (73.9) | 70.5 (71.6) |
| ib = 1 | 83.5 (89.4) | 91.8 (94.3) | 86.3 (89.8) | 77.4 (84.8) | 73.1 (75.9) |
| ib = 2 | 87.5 (92.5) | 90.8 (98.1) | 91.2 (92.0) | 80.4 (91.3) | 76.0 (80.5) |
| ib = 3 | 87.4 (94.5) | 85.9 (96.0) | 92.9 (93.6) | 79.8 (92.6) | 78.3 (84.6) |

## Noise cross-check

`python -m jonlay.analysis.noise --bench` estimates the density at out at 100 kHz, code 8, tt, from an operating point of its own (benches/studies/noise_op.sp on the gatebias schematic). The terms are 4kTR of the ladder tap and of the four closed switches, 2qI of every first-stage device referred to the input by its current gain and the stage's transconductance, the output stage and Rz divided by the loop gain at 100 kHz, and the model's own flicker density. The reference and the bias line are left out here. The test in tests/test_noise_estimate.py requires the estimate within 30% of the noise bench's vn_100k.

| Source | nV/rtHz |
|---|---|
| ladder tap | 63.2 |
| four tree switches | 8.8 |
| input pair | 43.5 |
| NMOS load diodes | 43.5 |
| NMOS mirrors | 43.3 |
| PMOS mirror | 43.3 |
| output stage | 5.7 |
| nulling resistor | 5.9 |
| first-stage flicker | 18.8 |
| output-stage flicker | 21.2 |
| total of the estimate | 111.6 |
| noise bench, vn_100k | 107.8 |

The estimate is 1.036 of the bench figure (`make noise` on the working tree of the bias-line filter change over commit 8264c91, 2026-12-21). The two agree in total partly by cancellation. A device-by-device split of the bench's noise in a probe run before the filter gave the first stage about 81 nV/rtHz against the estimate's 87, with 2qI reading high for the loads and low for the pair. Before the filter the reference and bias line gave about 44 nV/rtHz at tt, and the estimate read 0.76 of the bench at ff_hot. With the filter the bias line is under 2% of the power at every corner, and the same comparison at the other corners, which no test makes, gave 1.059 at ss_cold, 1.025 at ss_hot, 1.048 at ff_cold and 0.961 at ff_hot (the estimate's own functions on the same netlist, in one script run, not committed). The sizing model carries the bias line's path, and doc/bias_filter.md compares it with the bench at every corner.

## DNL cross-check

The ladder_dnl bench runs on the `ladder_dac` cell alone, so that the ladder's DNL after extraction can be judged before gatebias is drawn. It takes an operating point at each of the 16 codes with dac unloaded and prints dnl_max, dnl_worst (signed), lsb_mv and v0_mv, with the LSB taken as (V15 - V0)/15 at dac. The row ladder_dnl holds dnl_max to 0.25 LSB. On the schematic (`signoff sim signoff/gatebias.toml ladder_dnl --schematic`, 2026-12-21, working tree over commit 0c6caa6) it gave the following.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| dnl_max (LSB) | 2.7e-04 | 2.2e-05 | 9.9e-04 | 1.2e-03 | 0.0286 |

`python -m jonlay.analysis.dnl NETLIST [--cell ladder_dac]` finds the same DNL without a simulator. It reads the hierarchical schematic or the flat extracted netlist and keeps every rppd and every plain resistor, wire pieces and head resistors included. MOS devices and capacitors are left out, because no DC current flows into the unloaded tree. An rppd's resistance comes from its w and l through the kit's rppd subcircuit and r3_cmc card at res_typ, read from the kit's model files: rsh over the width grown by the subcircuit's 6 nm and the card's xw, plus rc at each head. That gives 62.5 kOhm for a 0.5 x 122.8 um unit, as ngspice does. The network is solved by nodal analysis with vss at 0 and vref at 1, and the taps are the nets named exactly t1 to t15 (in an extracted netlist the piece named t1, never t1__1). The script prints the DNL of every code, dnl_max, dnl_worst and the code of the worst. It stops with an error that names the net or the line on a missing tap, a tap that is not joined to the chain, an element or value it cannot read, an rppd without w or l, or a missing file.

The two were compared at tt on the same netlists. The fault is ladder_unit_half, applied with `patch -p1` to a copy of the project and built there with `python -m jonlay.build --out build`. The extracted `ladder` cell (ports vss, vref and t1 to t15) has no bench of its own, so its simulator figures come from a probe deck that holds vss at 0 and vref at 0.5 V and takes the DNL of the taps in ngspice (res_typ, 27 C, not committed). Each figure is dnl_worst in LSB, with its code.

| Netlist | Simulator | Script |
|---|---|---|
| ladder_dac schematic | +2.7e-04 (ladder_dnl bench) | 3.8e-15 |
| ladder_dac schematic, ladder_unit_half | -0.4818 at code 8 (ladder_dnl bench) | -0.4816 at code 8 |
| ladder, extracted | +2.88e-04 at code 1 (probe deck) | +2.89e-04 at code 1 |
| ladder, extracted, ladder_unit_half | -0.4813 at code 8 (probe deck) | -0.4813 at code 8 |

The hand figure for the fault is 0.5/(14.5/15) - 1 = -0.483, and the rppd heads, which the half unit keeps whole, bring it to -0.482. On the clean schematic the bench's taps are bowed by up to 10 uV (a probe of the bench at code 0, tt). The rppd's own voltage dependence moves a unit by only 1.4e-6, so the bow most likely comes from the switch tree, which the script leaves out; that cause was inferred and not measured. On the extracted ladder the wiring of vss lengthens the first step, and both agree on it.

On the extracted ladder_dac the same comparison gave -0.4815 (bench) against -0.4821 LSB (script) at code 8 on the ladder_unit_half copy, and under 0.001 LSB in both on the clean one. doc/ladder_dac.md names those runs.

## The ota's own loop

The ota_loop bench runs the `ota` cell alone as a follower with {cload} on out. vss is at 0, enb and zero are at 0 and run is at vdd, which is how the decode holds them in normal operation. The settle flag rdy then charges to vdd and byp is high, so the bypass mbp is open and the AC run sees the bias-line filter in place, as the buffer does in steady state (rdy at 1.19998 V and byp at 1.2 V in an operating point at tt, code 8). inp comes from an ideal source at code x vref/16 for codes 1, 8 and 15, and a 0 V source with an AC stimulus between out and inn gives the loop gain, as in the loop bench.

The bias current comes from an ideal current source that sinks it from the ibias port, where the bias cell's mirror would. It is the sizing model's reference current (doc/sizing.md, "Operating point") times the mirror's ratio at the setting. The setting ib enables ib + 1 unit fingers (ma0 on en, ma1 on ib0 and the two of ma2 on ib1) against the two of mr1, all 0.15/10 um, so the ratio is (ib + 1)/2. The deck sees no corner name, so it tells the five corners apart by vdd and by the temperature that a first operating point reports (at a nominal 0.25 uA, so that no node floats).

| Corner | vdd (V) | Temperature (C) | ib = 0 (uA) | ib = 1 (uA) | ib = 2 (uA) | ib = 3 (uA) |
|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 0.1355 | 0.271 | 0.4065 | 0.542 |
| ss_cold | 1.08 | -40 | 0.1555 | 0.311 | 0.4665 | 0.622 |
| ss_hot | 1.08 | 125 | 0.1395 | 0.279 | 0.4185 | 0.558 |
| ff_cold | 1.32 | -40 | 0.1265 | 0.253 | 0.3795 | 0.506 |
| ff_hot | 1.32 | 125 | 0.095 | 0.19 | 0.285 | 0.38 |

Any other pair of vdd and temperature, and any setting other than 0 to 3, gets no current, and the deck then prints no figure, so the row fails. Note that the deck cannot see the process, so a run at ff_cold with vdd forced to 1.08 V would take ss_cold's current. tests/test_ota_loop.py checks the current against the sizing model at every corner and setting, the refusals, the figures of stand-ins for the ota with one pole and with their worst code at either end, and the ota against the buffer's own loop from an ideal input at tt.

Each operating point must leave the bypass open (byp above vdd/2), or that code gives no figure. The deck runs ngspice's KLU solver, because with the default solver a few operating points of the extracted ota fell back to ngspice's transient start, which stopped before the flag had charged and left the bypass closed (at tt, ib = 0, code 8 it measured 76.2 degrees where the true operating point gives 75.5).

The row ota_phase_margin holds pm to the specification's 55 degrees at every setting. The ota is laid out, so signoff judges the row on its extraction. doc/ota.md gives the figures after extraction beside these.

### Figures on the schematic

Run: `signoff sim signoff/gatebias.toml ota_loop --schematic` on commit 3bb1988, 2026-12-21, with build/spice/ota.spice made of the ota's devices as they stand in build/spice/buffer.spice, because `make` did not write the ota's own schematic at that commit. `make` writes it now, and the run of the same bench on it at commit d55ab0a gave the same figures to 0.1 degree (doc/ota.md). Phase margin in degrees, with the buffer's loop from an ideal input in brackets (the table of the loop bench above).

| Setting | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ib = 0 | 78.5 (78.5) | 88.4 (86.7) | 81.0 (80.7) | 73.5 (73.9) | 71.4 (71.6) |
| ib = 1 | 89.4 (89.4) | 95.4 (94.3) | 90.0 (89.8) | 84.3 (84.8) | 75.4 (75.9) |
| ib = 2 | 92.5 (92.5) | 99.0 (98.1) | 92.2 (92.0) | 91.0 (91.3) | 79.9 (80.5) |
| ib = 3 | 94.6 (94.5) | 91.0 (96.0) | 93.8 (93.6) | 92.9 (92.6) | 84.0 (84.6) |

The row is met at every corner and setting, least 71.4 degrees at ff_hot and ib = 0. Away from ss_cold the ota alone is within 0.7 degrees of the buffer from an ideal input. At ss_cold the sizing model's reference current is 7% above the schematic's (0.311 against 0.290 uA in mr1 at code 8), and at ib = 3 the bench sinks 0.622 uA where the buffer's mpb carries 0.559 uA. A probe run of the deck at ss_cold with the schematic's current gave 96.0 degrees at ib = 3 and 94.7 at ib = 1, against the buffer's 96.0 and 94.3 (run.sp of the row's run with the current edited, not committed).

Systematic offset in mV at the default setting, with the offset bench on the gatebias schematic in brackets (`signoff sim signoff/gatebias.toml offset --schematic --at ib=0,1,2,3` on commit 8af0102, 2026-12-21).

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | -0.099 (-0.100) | 0.216 (0.185) | 0.104 (0.093) | -0.250 (-0.244) | -0.683 (-0.671) |
| 8 | -0.159 (-0.160) | 0.145 (0.122) | -0.023 (-0.031) | -0.281 (-0.278) | -0.663 (-0.649) |
| 15 | -0.175 (-0.176) | 0.125 (0.104) | -0.052 (-0.059) | -0.290 (-0.287) | -0.700 (-0.686) |

Over all four settings the two agree within 0.002 mV at tt, 0.006 mV at ff_cold and 0.046 mV at ff_hot. They differ by up to 0.14 mV at ss_hot and 0.28 mV at ss_cold, both at ib = 3 and code 1, where the pair's drain-source voltage is least and the offset follows the current closely. There the bench's current is 3% and 11% above the buffer's.

## Extracted capacitance

`python -m jonlay.analysis.extracted NETLIST --net NET [--net NET ...]` reads a flat extracted netlist, such as build/extracted/CELL.spice from `signoff extract`, and prints each named net's capacitance to ground (vss and 0), to vdd and to every other net, in fF. With "rc" parasitics the extraction splits a net at its wire resistors into pieces named NET__suffix, and the report sums every piece of a net. A capacitor between two pieces of the same net is printed apart and left out of the total. Only the extraction's capacitors count, because the devices (MOS junctions and overlaps, MIMs, resistor bodies) carry their own capacitance in their models. The report stops with an error on a missing file, a capacitor line that is not exactly two nodes and a value, an element it does not know, a second subcircuit, a subcircuit without its .ends (a netlist cut short), or a named net that does not appear.

On the extracted ladder_dac (`signoff extract signoff/gatebias.toml ladder_dac` on commit 3bb1988) dac has 0.86 fF in all, 0.45 fF of it to vss and none to vdd, and none of the tree's nodes n1_0 to n3_1 has any capacitance to vdd. The 5 fF bound from dac and the tree's nodes to vdd is for the top level, where the buffer and the straps lie beside them.

The sizing report's o1 node capacitance (9.2 to 9.7 fF over the corners) is device capacitance only, with no wiring. At ss_cold, where it is 9.63 fF, it is made of m6c's drain (2.52 fF junction and 3.91 fF overlap), m8's drain (0.99 and 1.45 fF), mps's drain (0.19 and 0.30 fF, taken at m6c's density) and mo's gate (0.27 fF). It leaves out mpsp's drain and the body of Rz's strip at its o1 end, which an ngspice AC run of one rppd strip puts at 5.9 fF at tt. Both are in the schematic's simulations through their models. The extracted capacitance of o1 is therefore all wiring, and it adds to the 9.6 fF. doc/ota.md gives the ota's figures, made as follows.

| Figure | Command |
|---|---|
| o1, and pbias to vss and to vdd | `signoff extract signoff/gatebias.toml ota`, then `python -m jonlay.analysis.extracted build/extracted/ota.spice --net o1 --net pbias` |
| offset and margin after extraction | `signoff sim signoff/gatebias.toml ota_loop` (vos and pm at codes 1, 8 and 15) |
