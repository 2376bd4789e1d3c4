* Drift bench: the 3 dB frequency over temperature at the code calibrated at 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/chanfilt.spice
.include code_bits.sp

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Supply
vsup vdd 0 dc {vdd}

* Reference currents into the pins, the PTAT one following the temperature
bip 0 iptat i = {iptat_ua*1e-6} * (temper + 273.15) / 300.15
iic 0 iconst dc {iconst_ua*1e-6}

* Code bits at CMOS levels from the code that the control loop sets on vcode
vcode code 0 dc 17
xbits vdd 0 code code[4] code[3] code[2] code[1] code[0] code_bits

* Differential input about the filter's vcm, 1 pF load on each output
vid vid 0 dc 0 ac 1
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5
cop outp 0 1p
con outn 0 1p

xdut vdd 0 inp inn outp outn vcm iptat iconst code[4] code[3] code[2] code[1] code[0] chanfilt

* KLU runs this netlist about a fifth faster than the default solver, to the same figures. Each AC
* run keeps its operating point for the search's vcm and supply current. A plain Newton start from
* nothing fails on this netlist and falls back on gmin stepping, so the operating point goes there at once.
.option klu keepopinfo noopiter

.control
set numdgt = 12
set wr_vecnames
set wr_singlescale
* Keep only what the search and the sweeps read: a plot of every node of this netlist at every
* frequency takes about a quarter of the run
save v(outp) v(outn) v(vcm) i(vsup)
setplot new
set keep = $curplot

* Calibrate at 27 C whatever the corner's temperature, with the tune bench's search
set temp = 27
.include tune_search.sp

* Sweep the held code at each temperature in 1 kHz steps for the 3 dB points of the post script
foreach temperature -30 27 85
  set temp = $temperature
  ac lin 891 10k 900k
  let gdb = db(v(outp) - v(outn))
  wrdata drift_{$temperature}.txt gdb
  set acp = $curplot
  setplot previous
  set opp = $curplot
  setplot $keep
  destroy $acp $opp
end
.endc

.end
