# OTA layout

The OTA layout is generated from the device table `spec/ota_hand.tsv`. Every row of the table is one device of m fingers, and every finger is drawn as one unit transistor of width w and length l. The devices are placed in rows, each row in its own guard ring, and are wired on metal 2, 3 and 4 above the rows. The top cell `ota` contains only instances of leaf cells, the routing and the port labels. Nothing is sized by hand, so a re-tuned table needs only a rebuild.

## Building

You build the layout from the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl < /dev/null
```

The build takes about 2 s and writes `build/gds/ota.gds` with the top cell `ota` and its leaf cells. Two environment variables override the defaults:

| Variable | Default | Meaning |
|---|---|---|
| `OTA_TABLE` | `spec/ota_hand.tsv` | device table |
| `OTA_GDS` | `build/gds/ota.gds` | GDS written |

A table that cannot be read, a size outside the model's bins or a port that no device uses stops the build with an error and a non-zero exit.

## Files

| File | Contents |
|---|---|
| `lib/layoutplan.tcl` | planning in plain Tcl (rows, unit order, dummies, coordinates, tracks and spines) |
| `layout/leaf.tcl` | Magic procedures that draw the leaf cells, place instances and paint vias |
| `layout/ota.tcl` | top-level script that plans from the table, draws the leaf cells, places them, routes and writes the GDS |
| `tests/layoutplan.test` | tcltest cases of the planning |

The planning loads in `tclsh` without Magic, so you can run its tests with `tclsh tests/all.tcl layoutplan.test`.

## Leaf cells

Every leaf cell is drawn once, as explicit geometry, the first time the plan asks for its kind and size. Sizes in a name are written with `p` for the decimal point.

| Cell | Example | Contents | Origin |
|---|---|---|---|
| unit | `nlvt_w4_l0p5`, `plvt_w5_l0p5`, `nvt_w2_l0p9` | one transistor of width w and length l, with source, gate and drain brought up to metal 2 pads | lower left corner of the diffusion |
| dummy | `nlvt_w4_l0p5_dummy` | the unit with source and drain tied to the gate on metal 2 | as the unit |
| p+ ring | `ring_psub_42p16x7p515` | a p+ substrate tap ring of the given outer size | outer lower left corner |
| n-well ring | `ring_nwell_104p32x8p515` | an n+ tap ring in its own n-well, which extends 0.3 um past the ring | outer lower left corner |
| MIM unit | `mim_10x10` | one `sky130_fd_pr__cap_mim_m3_1` of w by l um, bottom plate on metal 3 with a tab to the left, top plate on metal 4 | lower left corner of the capacitor |

The prefixes `nlvt`, `plvt` and `nvt` stand for `nfet_01v8_lvt`, `pfet_01v8_lvt` and `nfet_03v3_nvt`. Native units are drawn as `mvndiff` with the `nnfet` gate, so Magic writes the thick-oxide marker over the whole unit cell. The OTA places no MIM unit. It is kept for the filter's capacitor arrays and can be drawn with `::leaf::mim`.

## Rows

Devices with the same group, model and bulk net share a row. Rows are stacked from the bottom as native nfets, then thin-oxide nfets, then pfets. A group whose devices differ in model or bulk is split, and the rows are named `group.model.bulk`.

The unit order in a row follows these rules:

- Two devices of equal m are placed in common centroid, as alternating ABBA and BAAB blocks (the input pair is A B B A B A A B). An odd m places one A B pair in the middle and leaves the centroids less than one unit apart.
- A row in which every device has a twin is mirrored about its middle. The first device of each pair is interdigitated on the left, and the twins follow in reverse order (the loads are `MNLA1 MNLA2 MPLA1 MPLA2 MPLB2 MPLB1 MNLB2 MNLB1`). Two devices are twins when they agree in model, w, l and m, and each net of one is the twin of the same terminal's net of the other.
- Any other set of devices is interdigitated, each device's units spread evenly along the row.
- Every second unit has its source and drain swapped, so that neighbouring units face the same net. The unit is symmetric, so only the nets change.
- Every row ends in a dummy cell at each side, sized as its neighbour and tied to the row's bulk net through its gate stub. LVS drops these shorted dummies.

Every nfet row, native ones included, lies in a p+ ring on `vss`. Every pfet row lies in its own n-well with an n+ tap ring tied to the row's bulk net, so M3A and M3B each have a well tied to their own source (`ya`, `yb`).

## Units

A unit is one island of diffusion with the source on the left, one gate and the drain on the right. The source and drain regions are at least 0.56 um long and grow for gates under 0.36 um, so that the three metal 2 stubs of a unit keep a pitch of at least 0.46 um. The gate is contacted on a poly pad 0.40 um above the diffusion. Native units are drawn as `mvndiff` with the `nnfet` gate, so that Magic writes the thick-oxide marker over the whole device.

## Routing

Above each row there is a channel with one metal 3 track for each net that has a terminal in that row. Each source, gate and drain, and the ring tie, is brought up on its own vertical metal 2 stub to its net's track. A vertical metal 4 spine for each net, in a strip to the right of the rows, joins that net's tracks across all channels. Each port is labelled on its spine with its own name, in the order `vdd vss inp inn outp outn vcm ibias vrefn vrefp`.

## Twin nets

The two halves of the OTA are wired alike. `layout/ota.tcl` lists the twin pairs:

| Pair | Pair | Pair | Pair |
|---|---|---|---|
| `xa` `xb` | `ya` `yb` | `gna` `gnb` | `gpa` `gpb` |
| `outp` `outn` | `nsa` `nsb` | `psa` `psb` | `boa` `bob` |
| `nda` `ndb` | `pda` `pdb` | `cs1` `cs2` | |

The planner treats a pair as follows:

- The two spines are neighbours, and both span the union of the channels that either net reaches.
- In a channel, the two tracks are neighbours. Both start where the first of the pair has a terminal and end at the farther of the two spines, so both twins have the same track and spine lengths.
- The upper track of a channel lies closer to the next row's ring than the lower one. The twin that has lain on top for less track length so far is put on top, so the top position alternates between the twins.

A twin that has no net in the table, a pair of one net or a net in two pairs stops the build with an error.

The alternating unit orientation keeps the outputs off the p-side sources between units. The extracted coupling of `outp` to `yb`, and of `outn` to `ya`, fell from 61.6 fF to 37.5 fF with the current table. Most of the rest lies within each unit and between the drain metal and the n-well, which is tied to the source.

## Checking

You check the layout with the project's sign-off from the project root:

```
signoff run signoff/chanfilt.toml --only drc,lvs,pex
signoff extract signoff/chanfilt.toml ota
```

The second command takes seconds and is the quicker way to see an LVS mismatch. The per-net wiring capacitance is in `build/signoff/chanfilt/netlists/ota.spice` after the first command.
