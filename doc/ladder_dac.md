# ladder_dac layout

The ladder DAC is one cell, 23.9 um wide and 158.0 um tall (3,776 um2, signoff's area figure). The 16-unit rppd ladder sits at the top, the 30-switch tree in four rows below it, and the four code inverters at the lower left. `jonlay/blocks/ladder_dac.py` draws it from the resistor array, single MOS fingers, the guard rings and the channel router. The schematic that LVS compares is the one the gatebias schematic uses (jonlay/templates/ladder_dac.sp.j2 with the sizes file), so it is written apart from the layout.

![ladder_dac, the ladder at the top and the tree and inverters below it](ladder_dac.png)

The picture comes from `make pictures` on commit 44db16a (`python -m jonlay.render`, 300 px wide).

## Floorplan

From the bottom up:

| Part | Contents |
|---|---|
| n-well ring | the four inverter PMOS (0.3/0.13 um), sources on the ring, which is vdd |
| inverter NMOS row | the four inverter NMOS (0.15/0.13 um), gates up, sources down onto the substrate ring |
| level 4 | the root pair (s4_0, s4_1) at the right end, over a channel that carries d3 and d3b |
| level 3 | four switches over a channel with d2, d2b and the nodes n3_0, n3_1 |
| level 2 | eight switches over a channel with d1, d1b and n2_0 to n2_3 |
| level 1 | the sixteen leaf switches over a channel with d0, d0b and n1_0 to n1_7 |
| tap channel | t1 to t15, and vss for the first leaf switch |
| ladder | 16 units of 0.5 x 122.8 um and a dummy at each end, at 0.86 um pitch, as in the `ladder` cell |

Everything above the n-well ring lies inside one substrate ring (1 um wide, vss). The ring is the cell's only substrate tie, and every NMOS lies within the kit's 20 um (LU.b) of it. The inverter PMOS sit in their own n-well ring, within LU.a of it.

Every switch is a single 1/0.13 um finger with its upper node on the left diffusion and its lower node on the right. The upper node leaves upward on Metal1 into the channel above the row. The lower node leaves downward on Metal2, and the gate jogs left under the upper diffusion and drops on Metal1, so the two pins below a finger sit 0.51 um apart. The leaf fingers are at 1.02 um pitch. A switch of an upper level sits under the lower pin of the second switch that feeds it, so each node n1 to n3 joins in one column and needs no long trunk. The gate lines of each level and the inverters' outputs are routed nets in these channels like any other.

Each code inverter is a column at the lower left. Its input runs on a Metal2 gate line and its output on a Metal2 drain line 0.51 um to the right, from the PMOS up through both rings, past the NMOS, to the bottom edge of its level's channel. The columns sit at 1.08 um pitch, d0 outermost, so each line passes to the left of the rows below the level that it feeds.

The tap channel takes six tracks, and the tree's channels two or three each.

## Ports

| Port | Metal | Where |
|---|---|---|
| vss | Metal1 | substrate ring, labelled on its top side |
| vdd | Metal1 | n-well ring of the inverter PMOS, labelled on its bottom side |
| vref | Metal2 | the stub of the ladder's top end under the ladder, at the right end of the taps |
| d0 to d3 | Metal2 | each inverter's gate line, labelled between the two rings |
| dac | Metal2 | the right side, 1 um outside the ring, at the height of the root pair |

dac leaves the root pair's lower diffusions on one Metal2 wire straight to the right side, which faces the buffer. The only digital shapes near it are the root switches' own gates, and no trunk of a code line runs beside it past the root pair.

## Taps on one side

Each unit leaves one tap at its top and the next at its bottom, and the leaf switches need every tap below the ladder. We bring the eight top taps (t1, t3 to t15) down over the strips on Metal3 straps, 0.29 um wide at 1.72 um pitch, entered by a Via2 on each top tap. The even taps leave the bottom heads on Metal2 as before. Every unit then stays the same straight 122.8 um strip as in the `ladder` cell, with two heads, so its value, its neighbours and its position in the field are unchanged, and the ladder_unit_half fault and the DNL script work on the same array. Folding each unit into two half strips would have added two heads a unit (about 140 Ohm) and a jumper at the far end, and shifted every unit's value. The straps carry no current at DC, so they add only capacitance to the taps.

t0's own stub lies 0.43 um from t1's, under a track pitch, so the first leaf switch takes vss from a stub dropped from the vss bar 1 um left of t1 instead. t0's stub is tied to the same bar by a via.

ladder_dac draws the array with its own ring and channel and does not reuse the `ladder` cell, so the `ladder` cell stays in the fixed sweep.

## DNL after extraction

The ladder_dnl bench steps the 16 codes on the extracted ladder_dac with dac unloaded and takes the LSB as (V15 - V0)/15. These figures are from `signoff run signoff/gatebias.toml` on the working tree of 2026-12-21 that added this cell (build/signoff/gatebias/spec/values.csv), against the specification's 0.25 LSB.

| Corner | LSB (mV) | worst DNL (LSB) |
|---|---|---|
| tt | 31.250 | +0.00053 |
| ss_cold | 31.250 | +0.00027 |
| ss_hot | 31.250 | -0.00100 |
| ff_cold | 31.250 | +0.00145 |
| ff_hot | 31.249 | -0.0286 |

At ff_hot the off switches leak into the selected tap, as on the schematic (0.0286 LSB there too). In the same run the ladder_unit_half copy failed this row at every corner, from 0.481 to 0.509 LSB.

The independent script `python -m jonlay.analysis.dnl NETLIST` solves the resistor network of the netlist without a simulator (doc/benches.md). At tt, on the same extracted netlists:

| ladder_dac | ladder_dnl bench | dnl.py |
|---|---|---|
| clean | +0.00053 LSB | -0.00049 LSB |
| ladder_unit_half | -0.4815 LSB at code 8 | -0.4821 LSB at code 8 |

The bench runs are `signoff sim signoff/gatebias.toml ladder_dnl --corner tt --samples 0` in the project and in a copy with tests/faults/ladder_unit_half.patch applied, and the script read the build/extracted/ladder_dac.spice that `signoff extract signoff/gatebias.toml ladder_dac` wrote in each.
