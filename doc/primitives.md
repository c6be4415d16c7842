# Primitives

Every primitive is one Python function that takes sizes in um and returns a klayout.db cell together with its SPICE subcircuit, both drawn from the same placement. Devices are the kit's SG13_dev PCells with one finger each, and all wiring between them is ours, on Metal1 to Metal3. The cell name is made from the parameters, so the same sizes always give the same cell.

## Common-centroid pair

`pair(kind, w, l, fingers, pattern)` in jonlay/primitives/pair.py draws an sg13_lv_nmos or sg13_lv_pmos pair with `fingers` fingers a side, each finger `w` by `l`. Three patterns are drawn, bottom row first.

| Pattern | Rows for 2 fingers a side | Rows for 4 fingers a side |
|---|---|---|
| `abba` | ABBA | ABBAABBA |
| `ab_ba` (cross-coupled quad) | AB, BA | ABAB, BABA |
| `abba_baab` | not drawn | ABBA, BAAB |

ABBA over BAAB holds four fingers a side in its smallest form, so it takes a multiple of 4 and the generator refuses 2 with an error. The other patterns take any even count from 2 to 32. Every row has a dummy at each end whose gate, source and drain are tied to the bulk, and whose Metal1 runs out to the guard ring.

Each finger's gate is contacted below its Activ and taken down on Metal1 to a Metal2 gate track (ga, gb) under its row, and its two diffusion strips go up on Metal1 to the Metal2 tracks da, db and s above the row. Odd and even fingers of a side face opposite ways, so that each side holds as many fingers with the source on the left as on the right. With two rows, Metal3 columns beside the end dummies join each net's tracks of the two rows. An NMOS pair sits in a substrate ring and a PMOS pair in an n-well ring, whose well covers the whole inside.

| Port | Metal | Description |
|---|---|---|
| ga, gb | Metal2 | gates of side A and side B |
| da, db | Metal2 | drains of side A and side B |
| s | Metal2 | common source |
| b | Metal1 | bulk, the dummies and the guard ring |

## Mirror array

`mirror(kind, w, l, legs, switch_w=0.5, switch_l=0.13)` in jonlay/primitives/mirror.py draws a diode device and `legs` legs in one row. Each leg is a mirror device of the diode's size in series with an enable switch, and the switch sits on the outer side of its leg, with the diode in the middle (for two legs: dummy, S0, M0, D, M1, S1, dummy). The junction between a mirror device and its switch is a Metal1 bridge between their facing strips. The diode's drain strip is tied to its own gate contact under the Activ.

| Port | Metal | Description |
|---|---|---|
| g | Metal2 | the diode's gate and drain, and every leg's gate |
| out | Metal2 | the switches' common drain |
| s | Metal2 | sources of the diode and of the legs |
| b | Metal1 | bulk, the dummies and the guard ring |
| en0 to en(N-1) | Metal2 | each leg's enable, under its switch |

## Guard rings

`guard_ring(..., well="p")` draws a ptap ring on the substrate and `well="n"` an ntap ring with one NWell box over the ring and the whole inside. Both are contacted to a closed Metal1 ring all round. The kit's own ntap1 also draws nBuLay, and our ring does not, because the deck's NBL rules then judge only the buried layer that it derives from the solid well.

## Own checks

Both checks read a GDS file, judge its one top cell flattened, and print one line per file. A file that is missing, empty, not GDS or without exactly one top cell fails.

The ring-closure check (`python -m jonlay.checks.rings`) takes as tap diffusion every Activ that no GatPoly touches, as ptap under pSD outside NWell and as ntap inside NWell outside pSD. Every piece of tap diffusion must be one loop with exactly one hole, the Metal1 over it must be one loop as well, and every device (GatPoly and the remaining Activ) must lie inside a ring. A gap of one grid step fails.

The centroid check (`python -m jonlay.checks.centroid`) extracts the nets from the GDS and finds each finger, a piece of GatPoly over Activ, with its gate net and the two nets of its diffusion sides. A finger whose gate and both sides are one net is a dummy and is left out. The others are grouped by type, gate net and pair of diffusion nets, which tells a mirror's diode from its leg although both share the gate. The check passes only with exactly two groups whose width-weighted centroids lie within 5 nm of each other in x and in y. AABB over BBAA passes, and AABB in one row fails. The check does not compare the two groups' total widths, so a 1:2 ratioed pair whose centroids coincide would pass it.

## Sweeps

The fixed sweep in jonlay/cells.py is signed off on every CI run. It holds the pairs at two and four fingers a side in the `abba` and `ab_ba` patterns and at four and eight in `abba_baab`, of both device types at sizes from 0.15/0.13 um to the buffer's 10/3 um input finger, the mirror arrays at two, four and eight legs (NMOS) and four legs (PMOS), and the n-well and substrate ring test cells.

`make sweep` draws a wider sweep of 248 cells into build/sweep (every pattern at 2 to 16 fingers a side with six sizes, mirror arrays of 1 to 16 legs with four sizes, and rings of both kinds at four sizes), runs both checks on it and then signoff's drc and lvs.

| Run (8-core development machine, 2026-12-20, tree of commit 35a979d) | Result |
|---|---|
| `make all` after removing the built cells, two runs | 25 cells of the fixed sweep and the buffer's schematic in 3.7 to 3.8 s |
| fresh-clone CI, `signoff run signoff/gatebias.toml` | the 25 cells pass drc (21 s), lvs (6 s) and pex (9 s); the three faults are caught in 29 s |
| `make sweep` | 248 cells drawn in 46.1 s; centroid check 192 of 192 pairs passed, ring-closure check 248 of 248 cells passed; drc 248 of 248 (99 s), lvs 248 of 248 (39 s); 153 s in all |
