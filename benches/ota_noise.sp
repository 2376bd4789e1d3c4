* OTA noise and input capacitance bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ota_bias.sp
.include ../build/netlist/ota.spice

.param vdd=1.2

* Supply
vsup vdd 0 dc {vdd}

* Differential input about vcm and outputs held at vcm, as in ota_ac.sp, each through an ammeter
* The stand-in, not the bias cell, sets the bias at exactly the nominal 6.8 uA, because this bench
* judges the OTA alone. Its bias current is a noiseless source, and the noise of its vcm replica is
* common mode, so the differential figures are the OTA's own.
xbias vdd 0 ibias_pin vcm vrefn vrefp ota_bias
vib ibias_pin ibias dc 0
vid vid 0 dc 0 ac 1
eip inp_drive vcm vid 0 0.5
ein inn_drive vcm vid 0 -0.5
vip inp_drive inp dc 0
vin inn_drive inn dc 0
eop outp_hold 0 vcm 0 1
eon outn_hold 0 vcm 0 1
vop outp outp_hold dc 0
von outn outn_hold dc 0
xdut vdd 0 inp inn outp outn vcm ibias vrefn vrefp ota

* Differential output current as a voltage on 1 ohm: half the difference of the currents out of outp and outn,
* as gm is defined, so that the noise referred to vid is onoise/|gm|. The controlled sources are noiseless.
hop idiff imid vop 0.5
hon imid 0 von -0.5

.control
set wr_vecnames
set wr_singlescale

* Read the nominal bias current
op
let ibnom = i(vib)
set ibnom = "$&ibnom"

* Nominal bias: noise from 1 kHz to 1 MHz, and the input current of the differential drive at 600 kHz
* The noise run leaves its integrated plot current, so step back to the spectrum before writing it.
noise v(idiff) vid dec 40 1k 1meg
setplot previous
wrdata nominal_noise.txt onoise_spectrum inoise_spectrum
ac lin 1 600k 600k
wrdata nominal_cin_600k.txt v(inp) v(inn) i(vip) i(vin)

* Lowest bias
* Each bias step is written out because ngspice fails to re-parse the circuit after reset inside a foreach loop.
let ibias = 0.8*$ibnom
alterparam ota_bias ib = $&ibias
reset
noise v(idiff) vid dec 40 1k 1meg
setplot previous
wrdata low_noise.txt onoise_spectrum inoise_spectrum

* Highest bias
let ibias = 1.22*$ibnom
alterparam ota_bias ib = $&ibias
reset
noise v(idiff) vid dec 40 1k 1meg
setplot previous
wrdata high_noise.txt onoise_spectrum inoise_spectrum
.endc

.end
