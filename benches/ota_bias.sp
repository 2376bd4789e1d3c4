* OTA bias for benches

.include code_bits.sp

* Bias cell at a tuning code, with the receiver's reference currents as ideal sources and the code
* bits at CMOS levels. ibias_gin1 feeds the OTA under test, and the other 15 outputs each drive an
* MB0-like diode, as the other OTAs of the filter load them. The sources and loads are testbench
* elements, never part of a signed-off cell.
* The code is the voltage of the pin code (0 to 31), which the bench sets with 'alter' on its own
* source, so that a new code needs no re-parse of the circuit.
.subckt ota_bias_cell vdd vss ibias vcm vrefn vrefp code
bip vss iptat i = {iptat_ua*1e-6*(temper+273.15)/300.15}
iic vss iconst dc {iconst_ua*1e-6}

* Drive the code bits from the supply
xbits vdd vss code code[4] code[3] code[2] code[1] code[0] code_bits

xcell vdd vss iptat iconst code[4] code[3] code[2] code[1] code[0] vcm vrefn vrefp ibias ibias_gin2 ibias_grs
+ ibias_g2a ibias_g2b ibias_g2c ibias_g2d ibias_g4a ibias_g4b ibias_g4c ibias_g4d ibias_g6a ibias_g6b ibias_g6c ibias_g6d
+ ibias_grl bias

* Load the other outputs
xload_gin2 ibias_gin2 ibias_gin2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_grs ibias_grs ibias_grs vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g2a ibias_g2a ibias_g2a vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g2b ibias_g2b ibias_g2b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g2c ibias_g2c ibias_g2c vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g2d ibias_g2d ibias_g2d vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g4a ibias_g4a ibias_g4a vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g4b ibias_g4b ibias_g4b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g4c ibias_g4c ibias_g4c vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g4d ibias_g4d ibias_g4d vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g6a ibias_g6a ibias_g6a vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g6b ibias_g6b ibias_g6b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g6c ibias_g6c ibias_g6c vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_g6d ibias_g6d ibias_g6d vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
xload_grl ibias_grl ibias_grl vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
.ends

* Stand-in for the bias cell at exactly the nominal current, for the benches that judge the OTA alone.
* vcm comes from a replica of one input device at the pair's current density, standing on the 0.15 V
* tail drop, so it follows the pair VGS over corners.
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
