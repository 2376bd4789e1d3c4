# OTA layout

The OTA layout is generated from the device table `spec/ota_hand.tsv`. Every row of the table is one device of m fingers, and every finger is drawn as one unit transistor of width w and length l. The devices are placed in rows, each row in its own guard ring, and are wired on metal 2, 3 and 4 above the rows. Nothing is sized by hand, so a re-tuned table needs only a rebuild.

## Building

You build the layout from the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl < /dev/null
```

The build takes about 2 s and writes `build/gds/ota.gds` with the top cell `ota`. Two environment variables override the defaults:

| Variable | Default | Meaning |
|---|---|---|
| `OTA_TABLE` | `spec/ota_hand.tsv` | device table |
| `OTA_GDS` | `build/gds/ota.gds` | GDS written |

A table that cannot be read, a size outside the model's bins or a port that no device uses stops the build with an error and a non-zero exit.

## Files

| File | Contents |
|---|---|
| `lib/layoutplan.tcl` | planning in plain Tcl (rows, unit order, dummies, coordinates, tracks and spines) |
| `layout/leaf.tcl` | Magic procedures that paint the unit transistors, dummies, tap rings, vias and a unit MIM capacitor |
| `layout/ota.tcl` | top-level script that plans from the table, paints the plan and writes the GDS |
| `tests/layoutplan.test` | tcltest cases of the planning |

The planning loads in `tclsh` without Magic, so you can run its tests with `tclsh tests/all.tcl layoutplan.test`.

## Rows

Devices with the same group, model and bulk net share a row. Rows are stacked from the bottom as native nfets, then thin-oxide nfets, then pfets. A group whose devices differ in model or bulk is split, and the rows are named `group.model.bulk`.

The unit order in a row follows these rules:

- Two devices of equal m are placed in common centroid, as alternating ABBA and BAAB blocks (the input pair is A B B A B A A B). An odd m places one A B pair in the middle and leaves the centroids less than one unit apart.
- Any other set of devices is interdigitated, each device's units spread evenly along the row.
- Every row ends in a dummy at each side, sized as its neighbour, with gate, source and drain tied to the row's bulk net. LVS drops these shorted dummies.

Every nfet row, native ones included, lies in a p+ ring on `vss`. Every pfet row lies in its own n-well with an n+ tap ring tied to the row's bulk net, so M3A and M3B each have a well tied to their own source (`ya`, `yb`).

## Units

A unit is one island of diffusion with the source on the left, one gate and the drain on the right. The source and drain regions are at least 0.56 um long and grow for gates under 0.36 um, so that the three metal 2 stubs of a unit keep a pitch of at least 0.46 um. The gate is contacted on a poly pad 0.40 um above the diffusion. Native units are drawn as `mvndiff` with the `nnfet` gate, so that Magic writes the thick-oxide marker over the whole device.

## Routing

Above each row there is a channel with one metal 3 track for each net that has a terminal in that row. Each source, gate and drain, and the ring tie, is brought up on its own vertical metal 2 stub to its net's track. A vertical metal 4 spine for each net, in a strip to the right of the rows, joins that net's tracks across all channels. Each port is labelled on its spine with its own name, in the order `vdd vss inp inn outp outn vcm ibias vrefn vrefp`.

## Checking

You check the layout with the project's sign-off from the project root:

```
signoff run signoff/chanfilt.toml --only drc,lvs,pex
signoff extract signoff/chanfilt.toml ota
```

The second command takes seconds and is the quicker way to see an LVS mismatch.
