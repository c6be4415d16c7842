# jonlay

jonlay is a Python library of analog layout primitives for IHP SG13G2, drawn on klayout.db with the kit's own SG13_dev PCells for the devices. Its first block is the gate-bias generator of a 0.5 V push-pull PA in a 2.4 GHz body-area-network transmitter. A 4-bit rppd ladder DAC feeds a sub-threshold buffer op-amp that drives the 2 pF PA gate, and a resistor-based reference with an enable-programmable mirror biases the buffer. Everything runs on sg13_lv devices at 1.2 V.

So far the library draws the rppd and rhigh resistor arrays, the common-centroid MOS pair, matched groups of any number of devices from rows of keys, the unit-device row, the mirror array with enable legs, the kit's MIM with both plates on Metal3, the substrate and n-well guard rings (with tie strips inside where the kit's latch-up distance needs them), the channel router, the 16-unit `ladder` cell and two block cells, `ladder_dac` (doc/ladder_dac.md) and `ota` (doc/ota.md). Three checks of our own read the drawn GDS: the ring-closure check, the centroid check and the routed-alike check. The whole generator exists as a schematic, `gatebias`, built from the same sources that will draw it: the `ladder_dac` (ladder, 30-switch tree and code inverters) and the `buffer`, whose op-amp is sized from gm/ID tables. The buffer's PMOS bias line is low-pass filtered by rhigh strips and a MIM to vdd, with a bypass that a settle flag opens once the line has come down, so that the reference's noise stays off the output (doc/bias_filter.md). Every row of the specification runs on that schematic at the five corners, and doc/benches.md holds the table. ladder_dac is laid out and its own DNL row runs on its extracted netlist. The ota is laid out in its second draft, whose careful nets have limits of their own on its extraction, and its own phase margin row runs on its extracted netlist. `make postlayout` swaps the extracted ota and ladder_dac into the gatebias schematic, to see the block's ripple rejection and loop before the block is drawn (doc/ota.md). The buffer's bias and decode, the buffer itself and the top cell are not laid out yet, and signoff/pending lists every open item.

## Set-up and use

On a fresh machine of this project's kind, these two commands do all the set-up (a virtual environment in .venv with the packages of pyproject.toml) and then run:

```
make signoff    # build every GDS and netlist into build/, then sign them off
make test       # the unit tests
```

`make` alone builds build/gds/CELL.gds and build/spice/CELL.spice for every cell. On the 8-core development machine, drawing every cell with `python -m jonlay.build` took 8.7 s of wall time for the 50 drawn cells and the four schematics (median of three runs by farm-bench on commit d55ab0a, with .venv already set up), 2.1 s of it for the ota, 1.3 s for ladder_dac and at most 0.4 s for any primitive cell. Setting up .venv took about 20 s more on the first run. The Makefile exports `PDK=ihp-sg13g2`, because the machine's default kit is sky130A and ngspice would otherwise load the wrong models, and `KLAYOUT_PATH` at the kit's klayout folder.

The generators run in the pip klayout module (0.30.12), with the kit's klayout python folder on sys.path. KLayout's own `klayout -zz -r` runs the system Python 3.13, which lacks jinja2, so the build does not use it.

The project imports klayout, jinja2, numpy and psutil (the last one because the kit's PCell library imports it), with pytest for the tests.

## Sizing and benches

| Command | What it does |
|---|---|
| `make tables` | ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos at the five corners into build/gmid (gm/ID, ID/W, gm/gds, fT, gate and drain capacitance, flicker density), and of the 0.15 um NMOS finger that the reference uses |
| `make sizing` | sizes the buffer, its reference, the bias-line filter and the tree switches from the tables, and writes jonlay/sizing/buffer_sizes.toml and doc/sizing.md, both committed |
| `make edges` | the code-0 edges with plus and minus 3 sigma of input offset at five corners, into doc/sizing_edges.md |
| `signoff sim signoff/gatebias.toml BENCH --schematic` | one bench on the schematic at every corner (loop on ladder_dac and the buffer wired as gatebias, the others on gatebias) |
| `make mc` | the dnl_mc and offset_mc benches with 500 mismatch samples at tt, written to doc/mc.md |
| `make noise` | the noise hand estimate at 100 kHz against the noise bench at tt |
| `make psrr` | vdd ripple at out by supply group at tt and ss_cold, code 8, and the sizing model's ripple paths against the psrr bench at tt (doc/psrr.md) |
| `make postlayout` | the extracted ota and ladder_dac in the gatebias schematic with the top cell's allowances, psrr and loop at every corner and setting beside the schematic; outside CI, about 8 minutes with `JOBS=4` (see Post-layout look-ahead) |

The buffer's schematic is split into the three subcircuits that its layout will have, and the buffer subcircuit holds only their calls.

| Subcircuit | Call | Ports in order | Contents |
|---|---|---|---|
| decode | Xdecode | vdd vss en d0 d1 d2 d3 enb zero run | enable and code-0 logic |
| bias | Xbias | vdd vss en enb ib0 ib1 ibias | reference, start-up and the mirror array that sinks ibias |
| ota | Xota | vdd vss inp inn out ibias enb zero run | op-amp, bias diode mpb, bias-line filter and code-0 switches |

A probe inside the buffer goes through the call, for example v(xdut.xbuffer.xota.cs) or @n.xdut.xbuffer.xbias.xms1.nsg13_lv_pmos[ids] on gatebias. Each subcircuit comes from its own template in jonlay/templates with the sizes file, and the ladder DAC's from jonlay/templates/ladder_dac.sp.j2 with the `ladder` cell's own netlist and the same sizes file. `make` writes build/spice/ota.spice, bias.spice, decode.spice, buffer.spice (which holds all four subcircuits), ladder_dac.spice and gatebias.spice. Every element in them is a kit device. The gatebias ports are vdd, vss, vref, d0 to d3, ib0, ib1, en and out in that order, the follower's feedback is closed inside, and benches probe the nets dac and ibias as v(xdut.dac) and v(xdut.ibias). The bias setting ib = ib0 + 2 ib1 scales the buffer's current, and ib = 1 is the default. At the five corners the specification's rows hold at the default setting, and the phase margin at every setting. At ib = 3 the supply current exceeds 8 uA at every corner, and at ib = 2 at every corner but ff_hot. At ib = 0 the noise at 100 kHz and the full-scale settling exceed their limits at ff_hot. doc/sizing.md holds the sizes, the supply, noise and offset budgets and every bound of the plan at every corner, and doc/design_review.rst says which test or run covers each finding. `make test` reads the tables and the built schematic, so it runs `make tables` and `make` first. On the 8-core development machine `make tables` took 7 s (runs of 2026-12-20).

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC deck, Magic and netgen LVS, parasitic extraction and the specification benches. `signoff run signoff/gatebias.toml` judges every cell listed there, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and that file also lists every cell, bench and fault not built yet.

signoff/gatebias.limits.toml is the locked specification and is never edited. signoff/gatebias.toml includes it and adds the cells, the benches and the planted faults. The cells are ladder_dac, the ladder, the ota, a fixed sweep of the primitives (four rppd and two rhigh arrays, four MIMs, four guard-ring test cells and eight more just past the latch-up distance, twelve pairs, six matched groups, three unit-device rows, four mirror arrays and four router test cells), and the gatebias, buffer, bias and decode schematics. The benches are supply, dc, offset, noise, step, startup and psrr on gatebias, loop on ladder_dac and the buffer wired as gatebias, ladder_dnl on the extracted ladder_dac, and ota_loop on the extracted ota (doc/benches.md). Three stretch rows without a limit print figures for the datasheet: startup_ib0 and startup_from_en_ib0 the start-up at the lowest bias setting, and psrr_1m_settings the rejection at every setting. The faults spacing_cut, pair_aabb, guard_ring_opened and router_via_removed are patches in tests/faults/ that signoff applies to a copy of the project, and each must make drc, `make centroid`, `make rings` or lvs fail there. ladder_unit_half (one ladder unit at half length) and pair_finger_halved (one input-pair finger at half width) change the sources that both schematic and layout come from, and must fail the dnl and offset rows. ladder_unit_half has a second entry, which must fail the ladder_dnl row on the extracted ladder_dac, and pair_finger_halved one that must fail `make centroid` on the ota's drawn input quad.

## Primitives and own checks

doc/primitives.md describes the pair, the matched group and unit-device row, the rhigh arrays and MIMs, the mirror array, the guard rings, the channel router, the port label convention and the own checks, with the sweep figures.

| Command | What it does |
|---|---|
| `make centroid` | the centroid check on every pair, matched group and unit-device row of the fixed sweep, and on the ota's four matched groups |
| `make rings` | the ring-closure check on every drawn cell with a guard ring |
| `make sweep` | draws the wide sweep (300 cells) into build/sweep, runs both checks on it and then `signoff run build/sweep/gatebias.toml --only drc,lvs`; routes 100 channels drawn at random from a fixed seed (printed), prints how many were routed and how many refused, and runs `signoff run build/sweep/routes.toml --only drc,lvs` on the routed ones; outside CI |
| `make antenna` | the kit's antenna rules on every cell with a layout, one KLayout run per cell into build/antenna |
| `make pictures` | doc/ladder_dac.png and doc/ota.png from the built GDS (`python -m jonlay.render`), both committed |
| `make careful` | the capacitance limits of the careful nets on signoff's extracted netlists, after `signoff run` |

### Antenna rules

signoff does not run the kit's antenna rules, so `make antenna` runs them on every cell of signoff/gatebias.toml that has a layout, and CI runs it right after the build. Each cell gets the kit's KLayout DRC runner with the antenna deck alone, on one thread and in a run folder of its own, and as many cells run at once as the machine has cores. A cell passes when its report holds all 31 rule categories of the deck with no error in any of them. A missing GDS, runner or report, a report that cannot be parsed, a crash, an exit status that disagrees with the report, or a run longer than 600 s fails the cell, and any failed cell fails the command. A cell whose layout is "" has none yet and is listed as not run. With the ota, the 50 drawn cells passed in 26.9 s in the fresh-clone CI run of commit df6a586 on all eight cores of the development machine, where the whole of .ci/run took 537 s, and in 102.3 s in the one of the same commit on two (`taskset -c 0,1`), where .ci/run took 1252 s.

### Careful nets

A few nets of the ota set the ripple rejection and the phase margin through their wiring alone, such as pbias, which must see nothing but vdd, and the mirror nodes da to pm. Their extracted capacitance has limits of its own, kept per cell in jonlay/checks/careful_nets.toml with the reason for each. The buffer and gatebias have the block's limits there too, for dac with the tree's nodes and for out with ld. In their flat extractions a net inside an instance is named by its path with "/" turned into "_" (xbuffer_xota_ld), and a pattern such as xdac_n[123]_* names the tree's nodes.

`make careful` runs `python -m jonlay.checks.careful` on the netlists that `signoff run` leaves in build/signoff/gatebias/netlists, so it must follow a signoff run. CI runs it after signoff's verdict and the pending list are printed, and fails when it fails. Every piece of a net (NET__suffix) counts toward the net, and only the extraction's capacitors count. The check prints every limit of every cell with its key, its figure, the net or pair that set it, the limit and PASS or FAIL, and it fails when any figure is over its limit. A missing, garbled or cut-short netlist, one older than the cell's GDS, a net that the netlist lacks and a pattern that matches no net fail too. A cell whose layout is "" in signoff/gatebias.toml is listed as not laid out, which is not a pass, and it fails unless signoff/pending holds jonlay:cell:CELL for it.

Each limit has a key that is unique within its cell (pbias_others, for example). A limit that is not met yet is handled like every other unmet figure of the project, with a row jonlay:careful:CELL:KEY in signoff/pending that gives its best figure and the reason. It is then printed as "FAIL, pending" with the row's reason below the table, its cell is OPEN, and it does not fail the check. Each cell's last line counts the limits met, pending and failed. The rows are checked against the limits file, and the check fails on a row whose limit is met (the row must be taken out), a row naming a cell or key that has no limit, a row of jonlay:careful:CELL alone, any pattern that covers careful-net limits (jonlay:careful:ota:* or jonlay:*), the same row twice and a row without a reason. A row never holds a limit whose figure could not be found, such as one whose net is missing from the netlist. To judge an extraction of your own, for example after `signoff extract signoff/gatebias.toml ota`:

```
.venv/bin/python -m jonlay.checks.careful --netlists build/extracted --cell ota
```

On the ota's first draft (commit 5e0633a) none of the nine limits was met, with pbias at 66.3 fF to nets other than vdd against 3 fF, for example. On the second draft (commit b7be739) six are met, and pbias_others, pbias_ibias and out_vdd stand in signoff/pending with their best figures (doc/ota.md).

## The ladder

The ladder has 16 rppd units in series from vss to vref, with t1 to t15 as taps, a dummy strip at each end tied to vss, and a substrate guard ring tied to vss around it.

| Port | Metal | Description |
|---|---|---|
| vss | Metal1 | ground, ladder bottom, dummies and guard ring |
| vref | Metal2 | ladder top, 0.5 V from the PA supply |
| t1 to t15 | Metal2 | taps, tap k at k x vref/16 |

Each unit is one straight rppd strip, 0.5 um wide and 122.8 um long. The width is the kit's minimum, which keeps the strip at 123 um where a 1 um strip would need 246 um for the same value. The kit's model widens the strip by 6 nm on each side and adds 35 Ohm um of head resistance at each end, so a unit is 260 Ohm/sq x 122.8 / 0.512 + 2 x 70 Ohm = 62.5 kOhm at tt. The ladder is then 1 MOhm and draws 0.5 uA from 0.5 V. The strips sit at a pitch of 0.86 um, which is the strip width plus twice the 0.18 um pSD enclosure. At that pitch the pSD, SalBlock and EXTBlock of neighbouring strips merge into one field, the Metal1 heads keep 0.4 um apart, and all 18 strips fit in 15.3 um, so a linear gradient across the array stays small.

The units are joined in a serpentine by Metal1 bridges between neighbouring heads, alternately at the top and the bottom. Each junction has one Via1 and a Metal2 stub that crosses the guard ring, with the port label outside the ring. t0 is tied to the ring by a via where its stub crosses the ring's bottom side.

## Kit limits that the code works round

devices.py refuses the sizes at which the kit's PCells draw broken devices, with an error that names the parameter.

- The rppd PCell stops with a NameError in its pSD notch fill for two or more bends when ps - 0.36 um lies between 0 and 0.31 um, and KLayout keeps the half-drawn strip (seen here with b = 2 and 3 at ps = 0.395 um).
- The same PCell overlaps the segments of an even bend count at ps of 0.4 um or more.
- A MOS finger under 0.3 um that is no multiple of 10 nm gets no contacts, and an ntap1 under 1 um fails NBL.a.
- Some bent rhigh strips leave their pSD and nSD closer than pSD_b, so rhigh is drawn straight only and any bend is refused.

## Code layout

| Path | Contents |
|---|---|
| jonlay/tech.py | the kit's rules by name from its tech file, layers from its layer properties file, the PCell library |
| jonlay/devices.py | PCell placement with parameter checks, and each device's SPICE line |
| jonlay/draw.py | boxes, pins and vias on the grid |
| jonlay/netlist.py | jinja2 subcircuits |
| jonlay/sizing/ | gm/ID sweeps, the buffer sizing and its report, ngspice runs of the benches |
| jonlay/primitives/ | resistor array, guard rings, matched group and unit-device row, common-centroid pair, mirror array, the MOS row placement that they share, the MIM, and the channel router |
| jonlay/checks/ | the ring-closure, centroid and routed-alike checks, the antenna run and the careful-net check with its limits, each with a command line, and the GDS reader |
| jonlay/sweep.py | the wide sweep of `make sweep` |
| jonlay/blocks/ | the ladder, the ladder_dac and ota layouts, the guard-ring, router and MIM test cells, and the buffer, ladder_dac and gatebias schematics |
| jonlay/analysis/ | the noise hand estimate, the Monte Carlo report, the DNL script that reads a netlist's resistors, the extracted-capacitance report, the ripple study and the post-layout look-ahead |
| jonlay/render.py | pictures of drawn cells for the documents |
| benches/ | ngspice decks for signoff, and studies/ for runs outside it (the code-0 edges, the noise estimate's operating point, and the bias line's slew and settle flag) |
| tests/faults/ | the planted faults, one patch each |
| jonlay/cells.py | every cell that the build draws and signoff judges |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | bench rules, the sizing report, the bias-line filter and the design review table |
