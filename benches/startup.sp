* Start-up bench: node common mode after a supply ramp and after a kick on vcm, and a tone through the filter

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/chanfilt.spice
.include code_bits.sp

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Supply, ramped from zero over 10 us in the start-up runs
* The DC value serves the AC run and the kick runs, which start from the operating point.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* Reference currents into the pins, the PTAT one following the temperature
bip 0 iptat i = {iptat_ua*1e-6} * (temper + 273.15) / 300.15
iic 0 iconst dc {iconst_ua*1e-6}

* Code bits at CMOS levels from the code set on vcode
vcode code 0 dc 0
xbits vdd 0 code code[4] code[3] code[2] code[1] code[0] code_bits

* Inputs on vcm through 1 kOhm, each with half of a 4 mV tone at 200 kHz in series
rip vcm tonep 1k
vtp inp tonep dc 0 ac 0.5 sin(0 2m 200k)
rin vcm tonen 1k
vtn inn tonen dc 0 ac 0.5 180 sin(0 -2m 200k)

* 1 pF load on each output
cop outp 0 1p
con outn 0 1p

* Kick of 0.1 pC into vcm at 1 us (10 uA for 10 ns, edges included), off until the kick runs
ikick 0 vcm dc 0 pulse(0 0 1u 1n 1n 9n)

xdut vdd 0 inp inn outp outn vcm iptat iconst code[4] code[3] code[2] code[1] code[0] chanfilt

* The operating points go straight to gmin stepping, as in the tune bench
.option klu noopiter method=trap

.control
set wr_vecnames
set wr_singlescale

* Keep only what is written out
save v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.n2p) v(xdut.xladder.n2n) v(xdut.xladder.n3p) v(xdut.xladder.n3n)
save v(xdut.xladder.n4p) v(xdut.xladder.n4n) v(xdut.xladder.n5p) v(xdut.xladder.n5n) v(xdut.xladder.n6p) v(xdut.xladder.n6n)
save v(outp) v(outn) v(vcm) v(inp) v(inn)
let full = @vsup[dc]
set full = "$&full"

* A 50 ns step limit gives the figures of a 5 ns one. The transient stays trapezoidal, which does
* not damp a growing common-mode oscillation at any step.
foreach code 0 31
  alter vcode dc = $code

  * Ramp the supply from zero
  alter @vsup[pwl] = [ 0 0 10u $full ]
  alter @ikick[pulse] = [ 0 0 1u 1n 1n 9n ]
  tran 50n 40u
  wrdata startup_ramp_{$code}.txt v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.n2p) v(xdut.xladder.n2n) v(xdut.xladder.n3p) v(xdut.xladder.n3n) v(xdut.xladder.n4p) v(xdut.xladder.n4n) v(xdut.xladder.n5p) v(xdut.xladder.n5n) v(xdut.xladder.n6p) v(xdut.xladder.n6n) v(outp) v(outn) v(vcm) v(inp) v(inn)
  destroy

  * Read the gain at the tone frequency
  ac lin 1 200k 200k
  wrdata startup_ac_{$code}.txt v(outp) v(outn) v(inp) v(inn)
  destroy

  * Hold the supply and kick vcm
  alter @vsup[pwl] = [ 0 $full 1 $full ]
  alter @ikick[pulse] = [ 0 10u 1u 1n 1n 9n ]
  tran 50n 20u
  wrdata startup_kick_{$code}.txt v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.n2p) v(xdut.xladder.n2n) v(xdut.xladder.n3p) v(xdut.xladder.n3n) v(xdut.xladder.n4p) v(xdut.xladder.n4n) v(xdut.xladder.n5p) v(xdut.xladder.n5n) v(xdut.xladder.n6p) v(xdut.xladder.n6n) v(outp) v(outn) v(vcm) v(inp) v(inn)
  destroy
end
.endc

.end
