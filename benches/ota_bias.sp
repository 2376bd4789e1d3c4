* OTA bias model for benches

* Stand-in for the future bias cell. The ideal sources are allowed here because
* this is a testbench, never a signed-off cell. vcm comes from a replica of one
* input device at the pair's current density, standing on the 0.15 V tail drop,
* so it follows the pair VGS over corners as the bias cell's replica will.
.subckt ota_bias vdd vss ibias vcm vrefn vrefp ib=6.8u tail_ratio=1 vrefn_v=0.44 vrefp_drop=0.30 vtail=0.15
iib vdd ibias dc {ib}
irep vdd vcm dc {ib*tail_ratio/2}
xrefs vdd vss vcm vrefn vrefp ota_refs vrefn_v={vrefn_v} vrefp_drop={vrefp_drop} vtail={vtail}
.ends

* The references alone: vcm takes its replica current, half the pair's tail current, from outside
.subckt ota_refs vdd vss vcm vrefn vrefp vrefn_v=0.44 vrefp_drop=0.30 vtail=0.15
vrn vrefn vss dc {vrefn_v}
vrp vdd vrefp dc {vrefp_drop}
vts ts vss dc {vtail}
xrep vcm vcm ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 mult=8 m=8
.ends
