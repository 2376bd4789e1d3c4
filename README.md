# bluebandsizer

bluebandsizer designs the baseband channel filter of a zero-IF CDMA receiver on SKY130 (sky130A) at 1.2 V. The filter is a seventh-order elliptic lowpass built as a fully differential gm-C simulation of a doubly terminated LC ladder, as in "A CDMA Dual-Band Zero-IF Receiver With Integrated LNAs and VCOs in an Advanced SiGe BiCMOS Process" (Section IV-C). It must pass 615 kHz with at most 0.5 dB of attenuation and stop 900 kHz by at least 65 dB, and a 5-bit code tunes it so that a 640 kHz calibration tone lands 3 dB to 6 dB down.

Every integrator of the ladder uses one transconductor cell, the OTA, so the response is set by capacitor ratios and one bias current scales every gm together. The tool (`tclsh bin/bbs`) writes the schematics and netlists from device tables, and Magic Tcl scripts tile hand-drawn leaf cells into the layout. The command `signoff` judges DRC, LVS, extraction and every specification row on the extracted netlist.

## What exists today

| Part | State |
|---|---|
| OTA (`ota`) | hand-sized, schematic, layout, benches |
| Leaf cells | unit nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, dummies and guard rings, signed off inside the OTA |
| MIM unit (`capunit`) | a 20 um by 20 um sky130_fd_pr__cap_mim_m3_1, the unit of the filter's capacitor arrays, signed off on its own |
| gm/ID tables (`bbs tables`, `bbs lookup`) | nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at every corner, checked against ngspice, described in the Device tables guide |
| OTA sized from the tables (`bbs size`) | compared with the hand-sized OTA in the guide OTA sizing from the device tables; the signed-off OTA is still the hand-sized one |
| Elliptic prototype and ladder (`bbs prototype`) | poles and zeros from Jacobi elliptic functions, ladder by zero shifting, checked against a published example and an ngspice run of the passive ladder |
| Filter study (`bbs study`) | tuning window, integrator error with the OTA's measured figures, mismatch with each corner's own OTA sigma and a distribution term, the thermometer DAC, the planted fault at the ratios measured on the halved OTA, drift and dynamic range on the ideal gm-C ladder; the chosen prototype is in `spec/prototype.tsv` |
| gm-C map and ladder (`bbs map`, `ladder`) | 16 OTA units and the MIM capacitors of every node from the prototype and the tables, with 1.25 pF from each node side to vss for every OTA output on the node for the common-mode loops; schematic and netlist, checked against the passive ladder with ideal transconductors; not drawn yet |
| Tune bench (`benches/tune.sp`) | the receiver's calibration search on the filter's schematic (ladder and bias cell), fed with the reference currents and code pins as the receiver feeds it; the binding rows are met on the schematic at every corner and over mismatch, ref_floor fails at ff_hot (code 0), and the planted fault (g4a halved, `tests/faults/halved_resonator.patch`) fails atten_900 |
| Drift bench (`benches/drift.sp`) | the 3 dB frequency at -30 C, 27 C and 85 C with the code held at its 27 C calibration, on the filter's schematic; 10.8 kHz to 13.8 kHz of drift against the 5 kHz stretch limit |
| Bias and DAC cell (`bbs size --cell bias`, `bias`) | reference mix, thermometer DAC with its decoder, one output per OTA unit, vcm, vrefn and vrefp, sized from the tables; schematic, DAC bench and references bench, not drawn yet |
| Filter (`chanfilt`) | the ladder and the bias cell with the block's ports; schematic, tune, drift, supply, common-mode loop (`benches/cmloop.tcl`) and start-up benches (`benches/startup.sp`), not drawn yet |

The OTA is a fully differential telescopic cascode with an nfet_01v8_lvt input pair in weak inversion, gain-boosted cascodes and its own common-mode feedback. Its design, sizes and figures are in the OTA design guide, the choice of the prototype and its predicted rows in the Filter study, and the faults found in the plan and how each is covered in the Design review, all in `doc/`. The rows measured on the ladder's schematic with testbench bias are in the gm-C ladder guide, the bias cell, its DAC and its references in the Bias and DAC cell guide, and the tune and drift benches on the filter with its bias cell in the Channel filter guide.

## Tools you need

The flow runs on Debian with these on `PATH`: `tclsh` 8.6 with tcllib, `make`, `magic`, `netgen`, `klayout`, `ngspice`, `xschem` and `signoff`. The environment variable `PDK_ROOT` must point at the folder that holds sky130A.

`signoff` is the project's sign-off command. It checks DRC, LVS and extraction of every cell and simulates every row of `signoff/chanfilt.toml` at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, which is the state of the project while the filter is not built.

## Commands

Run the main job (tables, design, layout and sign-off of the default filter, as far as they exist):

```
make
```

Run the tests (the tables are swept, the layout and netlists are rebuilt from source, then the own tests run, then `signoff run signoff/chanfilt.toml` whole, and the pending list is printed last):

```
make test
```

Each stage prints its measured time as `stage NAME SECONDS`. Built one at a time, the tables of a corner take 77 s to 104 s of processor time (Device tables, Building), and `make tables` runs one ngspice process per device and corner, as many at once as `nproc` gives.

You can ask the tables a design question directly, for example the gate voltage and current density of an input pair device at a gm/ID of 20:

```
tclsh bin/bbs lookup nfet_01v8_lvt --corner tt --l 0.5 --w 4 --vds 0.26 --vsb 0.15 --gmid 20
```

| Target | What it does |
|---|---|
| `all` | the default: every step below in order |
| `tables` | `bbs tables`: gm/ID, gain and fT tables of every device at every corner in `build/tables/CORNER/DEVICE.tsv`, each with its parsed form beside it (`DEVICE.cache`); finished tables are kept |
| `size` | `bbs size --cell ota`: the OTA sized from the tables, in `build/size/ota.tsv` |
| `prototype` | `bbs prototype`: prints the zeros, poles, ladder elements and window figures of the prototype in `spec/prototype.tsv` |
| `study-tables` | tables of the input pair device at tt from -30 C to 85 C, which only the drift part of the study reads |
| `study` | `bbs study`: every part of the filter study (about 10 s once the tables are built); `bbs study --write` records the chosen prototype, and `bbs study PART` runs one part |
| `design` | `bbs map` writes the gm-C map `build/map/ladder.tsv`, `bbs size --cell bias` sizes the bias cell for its OTA units into `build/size/bias.tsv`, `bbs netlist` writes the schematics and symbols of `ota`, `ladder`, `bias` and `chanfilt` in `build/xschem`, xschem writes their netlists, and `benches/ladder_ideal.tcl` checks the ladder with ideal transconductors against the passive ladder to 0.05 dB |
| `views` | copies those schematics into `xschem/`, the committed views |
| `netlist` | the same as `design`: xschem writes `build/netlist/ota.spice`, `capunit.spice`, `ladder.spice`, `bias.spice` and `chanfilt.spice`, the schematics that LVS compares |
| `layout` | Magic draws the leaf cells, tiles the OTA into `build/gds/ota.gds` and writes `build/gds/capunit.gds` |
| `signoff` | `signoff run signoff/chanfilt.toml` |
| `unit` | the own tests, `tclsh tests/all.tcl`: one process a test file, as many at once as `nproc` gives (`--jobs N` to change it), each file's time printed, then the listed misses of `tests/misses.txt` and the line `N passed, N failed` |
| `test` | tables, netlist, layout, own tests, then the whole sign-off run, and last the pending list |
| `pending` | prints `signoff/pending` |

## Files

| Folder | Contents |
|---|---|
| `bin/` | the `bbs` command |
| `scripts/` | `stage`, which runs a flow stage and prints its time |
| `lib/` | Tcl packages: corners, table sweep, table parser and lookup, worst-corner pick, OTA sizing, bias cell sizing, device table, schematic writer, layout plan, prototype, tuning window, gm-C ladder model, gm-C map, calibration search, DAC and the filter study |
| `spec/` | what the tool reads: OTA device tables and sizing targets, the bias cell's sizing targets, the chosen prototype, the DAC and reference mix, the OTA's measured figures for the study, the halved OTA's figures for the planted fault, and the study's corners |
| `layout/` | Magic Tcl scripts for the leaf cells and the OTA |
| `xschem/` | schematics and symbols written by `bbs netlist` |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list, and `study.toml`, which adds benches that no row judges for `signoff sim` |
| `doc/` | design notes, the table, sizing, ladder and channel filter guides, the filter study and the design review |
| `study/` | scripts of study runs that the reports in `doc/` name |
| `tests/` | tcltest suites, `tests/cases` (own inputs), `tests/fixtures` (files from elsewhere), `tests/faults` (patches) |

Generated GDS, netlists and sign-off reports go to `build/`, which is never committed. The schematics in `xschem/` are committed, and sign-off checks that they equal the ones just written from the device tables, so run `make views` after you change `spec/ota_hand.tsv`, `spec/prototype.tsv`, `spec/bias_targets.tsv` or anything the map or the bias sizing reads.
