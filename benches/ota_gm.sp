* OTA transconductance bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ota_bias.sp
.include ../build/netlist/ota.spice

.param vdd=1.2

* Supply and bias
* The stand-in holds the bias at exactly the nominal 6.8 uA, not the bias cell, because this bench
* judges the OTA alone: its gm against the sizing prediction and its own mismatch.
vsup vdd 0 dc {vdd}
xbias vdd 0 ibias vcm vrefn vrefp ota_bias

* Differential input about vcm
vid vid 0 dc 0 ac 1
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5

* Outputs held at vcm through ammeters
eop outp_hold 0 vcm 0 1
eon outn_hold 0 vcm 0 1
vop outp outp_hold dc 0
von outn outn_hold dc 0

xdut vdd 0 inp inn outp outn vcm ibias vrefn vrefp ota

.control
set wr_vecnames
set wr_singlescale

* Measure gm at 1 kHz
op
ac lin 1 1k 1k
wrdata gm.txt v(inp) v(inn) i(vop) i(von)
.endc

.end
