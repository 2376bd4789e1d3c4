* DAC bench: gm of one OTA unit over the tuning codes

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include code_bits.sp

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* The AC run keeps its operating point for the unit current, so each code solves one operating point.
* A plain Newton start fails on the bias loops and falls back on gmin stepping, so go there at once.
* The default solver, not KLU: with KLU, gmin and source stepping both failed at one code of ss_cold.
.option keepopinfo noopiter

* Bias diode of an OTA unit, the load of every output but gin1
.subckt unit_load ibias vss
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt l=12 w=5 nf=1 ad='int((nf+1)/2) * w/nf * 0.29'
+ as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)'
+ nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0 mult=15 m=15
.ends

* Supply and reference currents
vsup vdd 0 dc {vdd}
bip 0 iptat i = {iptat_ua*1e-6*(temper+273.15)/300.15}
iic 0 iconst dc {iconst_ua*1e-6}

* Code bits at CMOS levels from the code that the control loop sets on vcode
vcode code 0 dc 0
xbits vdd 0 code code[4] code[3] code[2] code[1] code[0] code_bits

xbias vdd 0 iptat iconst code[4] code[3] code[2] code[1] code[0] vcm vrefn vrefp ib_gin1 ib_gin2 ib_grs
+ ib_g2a ib_g2b ib_g2c ib_g2d ib_g4a ib_g4b ib_g4c ib_g4d ib_g6a ib_g6b ib_g6c ib_g6d ib_grl bias

* Loads on the other 15 outputs
xl_gin2 ib_gin2 0 unit_load
xl_grs ib_grs 0 unit_load
xl_g2a ib_g2a 0 unit_load
xl_g2b ib_g2b 0 unit_load
xl_g2c ib_g2c 0 unit_load
xl_g2d ib_g2d 0 unit_load
xl_g4a ib_g4a 0 unit_load
xl_g4b ib_g4b 0 unit_load
xl_g4c ib_g4c 0 unit_load
xl_g4d ib_g4d 0 unit_load
xl_g6a ib_g6a 0 unit_load
xl_g6b ib_g6b 0 unit_load
xl_g6c ib_g6c 0 unit_load
xl_g6d ib_g6d 0 unit_load
xl_grl ib_grl 0 unit_load

* Unit current into the OTA
vunit ib_gin1 ibias dc 0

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
set numdgt = 12

* Keep only what the gm and the unit current are read from
save i(vop) i(von) v(inp) v(inn) i(vunit)
* Figures of every code go to a plot of their own
setplot new
set keep = $curplot

let code = 0
while code < 32
  alter vcode dc = code

  * Read gm at 1 kHz, then the unit current from the operating point plot just before it
  ac lin 1 1k 1k
  set acp = $curplot
  let gm = real((i(vop) - i(von)) / (2 * (v(inp) - v(inn))))
  setplot previous
  set opp = $curplot
  let unit = i(vunit)

  setplot $keep
  let unit_ua = {$opp}.unit * 1e6
  let gm_us = {$acp}.gm * 1e6
  print code unit_ua gm_us >> dac.txt
  destroy $opp $acp
  let code = code + 1
end
.endc

.end
