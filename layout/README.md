# OTA layout

The OTA layout is generated from the device table `spec/ota_hand.tsv`. Every row of the table is one device of m fingers, each finger of width w and length l. Neighbouring fingers of one size that face the same net share their diffusion in cells of up to four fingers. The devices are placed in rows, each row in its own guard ring, and are wired on metal 2, 3 and 4 between the rows. The top cell `ota` contains only instances of leaf cells, the routing and the port labels. Nothing is sized by hand, so a re-tuned table needs only a rebuild.

## Building

You build the layout from the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl < /dev/null
```

The build takes about 2 s and writes `build/gds/ota.gds` with the top cell `ota` and its leaf cells. With the committed table of 223 fingers the OTA is 69.3 x 415.9 um (28842 um2), as `make layout` reports it in run k5-spec in the OTA design guide's Runs table. Two environment variables override the defaults:

| Variable | Default | Meaning |
|---|---|---|
| `OTA_TABLE` | `spec/ota_hand.tsv` | device table |
| `OTA_GDS` | `build/gds/ota.gds` | GDS written |

A table that cannot be read, a size outside the model's bins or a port that no device uses stops the build with an error and a non-zero exit.

## Files

| File | Contents |
|---|---|
| `lib/layoutplan.tcl` | planning in plain Tcl (rows, folding, unit order, shared cells, dummies, coordinates, tracks and spines) |
| `layout/leaf.tcl` | Magic procedures that draw the leaf cells, place instances and paint vias |
| `layout/ota.tcl` | top-level script that plans from the table, draws the leaf cells, places them, routes and writes the GDS |
| `layout/ota_plan.tcl` | the OTA's ports, twin nets, row stack and first nets, read by `layout/ota.tcl` and the tests |
| `tests/layoutplan.test` | tcltest cases of the planning |

The planning loads in `tclsh` without Magic, so you can run its tests with `tclsh tests/all.tcl layoutplan.test`.

## Leaf cells

Every leaf cell is drawn once, as explicit geometry, the first time the plan asks for its kind and size. Sizes in a name are written with `p` for the decimal point.

| Cell | Example | Contents | Origin |
|---|---|---|---|
| unit | `nlvt_w4_l0p5`, `plvt_w5_l0p5_f4`, `nvt_w2_l0p9_f2` | one finger, or f fingers sharing their diffusion, with every diffusion column and gate brought to a metal 2 pad | lower left corner of the diffusion |
| dummy | `nlvt_w4_l0p5_dummy` | the unit with source and drain tied to the gate on metal 2 | as the unit |
| p+ ring | `ring_psub_68p74x7p715` | a p+ substrate tap ring of the given outer size | outer lower left corner |
| n-well ring | `ring_nwell_34p52x7p715` | an n+ tap ring in its own n-well, which extends 0.3 um past the ring | outer lower left corner |
| MIM unit | `mim_10x10` | one `sky130_fd_pr__cap_mim_m3_1` of w by l um, bottom plate on metal 3 with a tab to the left, top plate on metal 4 | lower left corner of the capacitor |

Every example is a cell drawn in run k5-spec in the OTA design guide's Runs table. The prefixes `nlvt`, `plvt` and `nvt` stand for `nfet_01v8_lvt`, `pfet_01v8_lvt` and `nfet_03v3_nvt`. Native units are drawn as `mvndiff` with the `nnfet` gate, so Magic writes the thick-oxide marker over the whole unit cell. The OTA places no MIM unit. `layout/capunit.tcl` places one 20 um by 20 um unit in the cell `capunit`, the unit of the filter's capacitor arrays, which is signed off on its own until the arrays are drawn.

## Rows

Devices with the same group, model and bulk net share a row. `layout/ota_plan.tcl` gives the stack of groups from the bottom up:

```
mirror lead pair ncas native cmfb pcasa pcasb psrc pboost pload
```

The nets `xa` and `xb` are confined to the lead, pair, ncas and native rows, which lie next to one another. Groups missing from the stack follow it as native nfets, thin-oxide nfets, then pfets, and a stack group with no device stops the build. A group whose devices differ in model or bulk is split, and the rows are named `group.model.bulk`.

A row longer than 80 um (`rowmax`) is folded into as few rows as keep each one within it, and the parts are named `group.1`, `group.2` and so on. The unit order is cut into parts of about equal length, never between two twin units, so that `MCT1` and `MCT2` stay side by side. With the committed table the mirror row folds into 16 rows, the cmfb row into 2 and the psrc row into 3 (run k5-spec in the OTA design guide's Runs table). Every row is centred on the same vertical axis.

The unit order in a row follows these rules:

- Two devices of equal m are placed in common centroid, as alternating ABBA and BAAB blocks (the input pair, 8 units a side, is A B B A B A A B A B B A B A A B). An odd m places one A B pair in the middle and leaves the centroids less than one unit apart.
- A row in which every device has a twin is mirrored about its middle. The first device of each pair is interdigitated on the left, and the twins follow in reverse order (the loads are `MNLA1 MNLA2 MPLA1 MPLA2 MPLB2 MPLB1 MNLB2 MNLB1`). Two devices are twins when they agree in model, w, l and m, and each net of one is the twin of the same terminal's net of the other.
- Any other set of devices is interdigitated, each device's units spread evenly along the row.
- A unit is turned, swapping its source and drain nets, when that makes it face its left neighbour's net, or otherwise its right neighbour's. The unit is symmetric, so only the nets change.
- Neighbouring units of one size that face the same net are merged into one cell of shared diffusion, up to four fingers (`fingers`). The input pair becomes four cells, alternately `xa tail xb tail xa` and `xb tail xa tail xb` (run k5-spec).
- Every row ends in a dummy cell at each side, sized as its neighbour and tied to the row's bulk net. LVS drops these shorted dummies.

Every nfet row, native ones included, lies in a p+ ring on `vss`. Every pfet row lies in its own n-well with an n+ tap ring tied to the row's bulk net, so M3A and M3B each have a well tied to their own source (`ya`, `yb`).

## Units

A cell is one island of diffusion with f gates. The end columns are at least 0.56 um long and grow for gates under 0.36 um. The inner columns are at least 0.46 um long and grow for gates under 0.46 um. Both rules keep every metal 2 stub at least 0.46 um from the next. The gates are contacted on poly pads 0.40 um below the diffusion. The source and drain columns are strapped in local interconnect only, with a metal 1 pad under the via at the top. Use this rather than a full metal 1 strap, because the strap couples each column to its neighbours over the whole finger width (it added about 14 fF to each output). Native units are drawn as `mvndiff` with the `nnfet` gate, so that Magic writes the thick-oxide marker over the whole device.

## Routing

Every row has a band of metal 3 tracks below it for its gates and a band above it for its sources, drains, dummies and ring tie, with one track per net. Each terminal is brought to its net's track on its own vertical metal 2 stub. Gate stubs run down and source and drain stubs run up, so the two never run side by side. The nets listed first in `layout/ota_plan.tcl` take the tracks nearest the row, so that their stubs are the shortest:

```
xa xb outp outn ya yb gna gnb gpa gpb tail
```

A net that has tracks in two or more bands, or is a port, gets a vertical metal 4 spine that joins its tracks. The spine stands at the median of the net's terminals, or as near to it as spines of other nets allow. Two spines whose spans come within 0.4 um of each other in y are kept at least 1.4 um apart in x, and a tie goes to the left. The first nets are placed first. Each track runs from its net's terminals in that band to its spine. Each port is labelled on its spine with its own name, in the order `vdd vss inp inn outp outn vcm ibias vrefn vrefp`.

## Twin nets

The two halves of the OTA are wired alike. `layout/ota_plan.tcl` lists the twin pairs:

| Pair | Pair | Pair | Pair |
|---|---|---|---|
| `xa` `xb` | `ya` `yb` | `gna` `gnb` | `gpa` `gpb` |
| `outp` `outn` | `nsa` `nsb` | `psa` `psb` | `boa` `bob` |
| `nda` `ndb` | `pda` `pdb` | `cs1` `cs2` | |

The planner treats a pair as follows:

- The two spines stand in neighbouring columns about the median of both nets' terminals, and both span the union of the bands that either net reaches.
- In a band, the two tracks are neighbours. Both run over the terminals of both nets in that band and to both spines, so both twins have the same track and spine lengths.
- The twin that has lain on top for less track length so far is put on top, so the top position alternates between the twins.

A twin that has no net in the table, a pair of one net or a net in two pairs stops the build with an error.

## Wiring capacitance

The extracted wiring capacitance of the critical nets, to ground and to other nets, is listed below. The earlier figures were measured on an earlier table of 208 fingers, against the earlier layout of that table, which had every spine in a strip at the right edge and was 583.1 x 185.5 um. The figures of the committed table are from the extracted layout of run k5-spec in the OTA design guide's Runs table, whose sign-off run reports 1537.5 fF of wiring in all.

| Net | Earlier (fF) | Committed (fF) |
|---|---|---|
| `xa` / `xb` | 93.4 / 94.2 | 33.2 / 32.0 |
| `outp` / `outn` | 98.5 / 98.8 | 63.6 / 62.4 |
| `ya` / `yb` | 260.6 / 262.6 | 95.1 / 95.4 |
| `gna` / `gnb` | 53.9 / 55.0 | 39.2 / 38.0 |
| `gpa` / `gpb` | 156.4 / 156.1 | 70.8 / 68.1 |
| `tail` | 136.3 | 93.7 |

The largest single part of `xa` is its 10.6 fF coupling to `xb`, from the neighbouring twin tracks and spines and the lead row, where MXA and MXB cells alternate. About 35 fF of each of `ya` and `yb` is the n-well of M3A or M3B to the substrate, because each well is tied to its source (run k5-spec).

## Checking

You check the layout with the project's sign-off from the project root:

```
signoff run signoff/chanfilt.toml --only drc,lvs,pex
signoff extract signoff/chanfilt.toml ota
```

The second command takes seconds and is the quicker way to see an LVS mismatch. The per-net wiring capacitance is in `build/signoff/chanfilt/netlists/ota.spice` after the first command.
