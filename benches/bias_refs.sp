* Bias cell references at the code ends

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias.spice

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Supply and reference currents, the PTAT one following the temperature
vsup vdd 0 dc {vdd}
bip 0 iptat i = {iptat_ua*1e-6*(temper+273.15)/300.15}
iic 0 iconst dc {iconst_ua*1e-6}

* Code bits at CMOS levels, set from the control sources
vc4 c4 0 dc 0
vc3 c3 0 dc 0
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc 0
ec4 code[4] 0 c4 0 {vdd}
ec3 code[3] 0 c3 0 {vdd}
ec2 code[2] 0 c2 0 {vdd}
ec1 code[1] 0 c1 0 {vdd}
ec0 code[0] 0 c0 0 {vdd}

* Every output into a copy of the OTA's bias diode, the first through an ammeter
.subckt biasload in vss
xmb0 in in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=12 nf=1 mult=15 m=15
.ends
vmeter ibias_gin1 load1 dc 0
xl1 load1 0 biasload
xl2 ibias_gin2 0 biasload
xl3 ibias_grs 0 biasload
xl4 ibias_g2a 0 biasload
xl5 ibias_g2b 0 biasload
xl6 ibias_g2c 0 biasload
xl7 ibias_g2d 0 biasload
xl8 ibias_g4a 0 biasload
xl9 ibias_g4b 0 biasload
xl10 ibias_g4c 0 biasload
xl11 ibias_g4d 0 biasload
xl12 ibias_g6a 0 biasload
xl13 ibias_g6b 0 biasload
xl14 ibias_g6c 0 biasload
xl15 ibias_g6d 0 biasload
xl16 ibias_grl 0 biasload

xdut vdd 0 iptat iconst code[4] code[3] code[2] code[1] code[0] vcm vrefn vrefp ibias_gin1 ibias_gin2 ibias_grs
+ ibias_g2a ibias_g2b ibias_g2c ibias_g2d ibias_g4a ibias_g4b ibias_g4c ibias_g4d ibias_g6a ibias_g6b ibias_g6c
+ ibias_g6d ibias_grl bias

.control
set numdgt = 6

* Code 0: the offset alone
op
let unit_low_ua = i(vmeter) * 1e6
let tail_low_v = v(xdut.tail)
let vcm_low_v = v(vcm)
let vd_low_v = v(vrefn) - v(xdut.tail)
let vp_low_v = v(vdd) - v(vrefp)
let vdac_low_v = v(xdut.dac)
print unit_low_ua tail_low_v vcm_low_v vd_low_v vp_low_v vdac_low_v

* Code 31: every cell on
alter vc4 dc = 1
alter vc3 dc = 1
alter vc2 dc = 1
alter vc1 dc = 1
alter vc0 dc = 1
op
let unit_high_ua = i(vmeter) * 1e6
let tail_high_v = v(xdut.tail)
let vcm_high_v = v(vcm)
let vd_high_v = v(vrefn) - v(xdut.tail)
let vp_high_v = v(vdd) - v(vrefp)
let vdac_high_v = v(xdut.dac)
print unit_high_ua tail_high_v vcm_high_v vd_high_v vp_high_v vdac_high_v
.endc

.end
