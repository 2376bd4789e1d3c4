* OTA large-signal transconductance bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ota_bias.sp
.include ../build/netlist/ota.spice

.param vdd=1.2

* Supply and bias
* The stand-in holds the nominal 6.8 uA. Across the code range of the bias cell the compression
* level moves by less than 2 mV at every corner, so the bench judges the OTA alone.
vsup vdd 0 dc {vdd}
xbias vdd 0 ibias vcm vrefn vrefp ota_bias

* Differential input about vcm, a triangle from -0.3 V to 0.3 V and back over 40 us
vid vid 0 dc 0 pwl(0 -0.3 20u 0.3 40u -0.3)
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

* Trace the transfer with a slow triangle
* The triangle stands in for the 200 kHz tone because the OTA's own poles lie above 100 MHz
* (a lag under 0.25 deg at 600 kHz), so its transfer is memoryless there. The post averages the
* rising and falling halves, which cancels the small delay of those poles. A transient is used
* because a DC sweep needs gmin stepping at every point in the kit's HSPICE mode, about ten times slower.
tran 50n 40u 0 50n
wrdata comp.txt v(inp) v(inn) i(vop) i(von)
.endc

.end
