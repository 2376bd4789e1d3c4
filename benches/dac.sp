* DAC bench: gm of one OTA unit over the tuning codes

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Sweep the code in one DC analysis, twice, with the input 0.5 mV to either side, so that each code starts
* from the solution of the code below instead of a fresh gmin stepping. gm is the difference over 1 mV, which
* needs the tight tolerance to hold the gm step to 1e-5 of itself.
.option reltol=1e-6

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

* Code bits at CMOS levels from the code on vcode
vcode code 0 dc 0
bcode4 code[4] 0 v = {vdd} * floor((v(code) + 0.5) / 16)
bcode3 code[3] 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bcode2 code[2] 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode1 code[1] 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode0 code[0] 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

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

* Sweep every code with the input 0.5 mV up, then 0.5 mV down
alter vid dc = 0.5m
dc vcode 0 31 1
set upper = $curplot
alter vid dc = -0.5m
dc vcode 0 31 1
set lower = $curplot

* Write each code's unit current and gm
setplot new
let upper_out = ({$upper}.i(vop) - {$upper}.i(von)) / 2
let lower_out = ({$lower}.i(vop) - {$lower}.i(von)) / 2
let unit_all = ({$upper}.i(vunit) + {$lower}.i(vunit)) / 2
let k = 0
while k < 32
  let code = k
  let unit_ua = unit_all[k] * 1e6
  let gm_us = (upper_out[k] - lower_out[k]) / 1m * 1e6
  print code unit_ua gm_us >> dac.txt
  let k = k + 1
end
.endc

.end
