* Tune bench: the calibration search of the tuning code on the ladder

* The plan's search (Specification): the code whose 640 kHz tone lies nearest 4.5 dB below the
* same tone at code 31, found by bisection of the falling calibration curve, its neighbours
* simulated, the fall checked over every code visited, and all 32 codes searched when it fails.
* Each visited code is written to tune.txt; benches/tune_post.tcl replays the search on those
* figures with bbs::tune and prints the rows.
*
* Bench-only bias: until the bias cell exists, the ladder's 16 ibias pins are fed by ideal
* sources. Each carries the current of the code from the thermometer DAC of spec/dac.tsv (code 0 at
* low times nominal, equal ratio steps up to span times that at code 31) times the reference mix
* at the corner (phi of the PTAT current, 1 - phi of the constant one), as the filter study takes
* it. vrefn, vrefp and vcm are the OTA benches' stand-ins (ota_refs), the vcm replica fed with half
* the code's tail current. tests/tune_bench.test holds these parameters to spec/dac.tsv.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ota_bias.sp
.include ../build/netlist/ladder.spice

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0
.param dac_span=1.50 dac_low=0.8 nominal_ua=6.8 phi=0.814 iptat_nom_ua=25 iconst_nom_ua=50

* Supply
vsup vdd 0 dc {vdd}

* Code and the current of one OTA unit at that code, in uA as a voltage on iset
vcode code 0 dc 17
biset iset 0 v = {nominal_ua*dac_low} * pow({dac_span}, v(code)/31)
+ * ({phi}*iptat_ua/{iptat_nom_ua}*(temper+273.15)/300.15 + (1-{phi})*iconst_ua/{iconst_nom_ua})

* One current per OTA unit, into its ibias pin
gb_gin1 vdd ib_gin1 iset 0 1u
gb_gin2 vdd ib_gin2 iset 0 1u
gb_grs vdd ib_grs iset 0 1u
gb_g2a vdd ib_g2a iset 0 1u
gb_g2b vdd ib_g2b iset 0 1u
gb_g2c vdd ib_g2c iset 0 1u
gb_g2d vdd ib_g2d iset 0 1u
gb_g4a vdd ib_g4a iset 0 1u
gb_g4b vdd ib_g4b iset 0 1u
gb_g4c vdd ib_g4c iset 0 1u
gb_g4d vdd ib_g4d iset 0 1u
gb_g6a vdd ib_g6a iset 0 1u
gb_g6b vdd ib_g6b iset 0 1u
gb_g6c vdd ib_g6c iset 0 1u
gb_g6d vdd ib_g6d iset 0 1u
gb_grl vdd ib_grl iset 0 1u

* References: vrefn, vrefp and the vcm replica at half the tail current of the code
grep vdd vcm iset 0 0.5u
xrefs vdd 0 vcm vrefn vrefp ota_refs

* Differential input about vcm, 1 pF load on each output
vid vid 0 dc 0 ac 1
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5
cop outp 0 1p
con outn 0 1p

xdut vdd 0 inp inn outp outn vcm vrefn vrefp ib_gin1 ib_gin2 ib_grs ib_g2a ib_g2b ib_g2c ib_g2d
+ ib_g4a ib_g4b ib_g4c ib_g4d ib_g6a ib_g6b ib_g6c ib_g6d ib_grl ladder

.control
set numdgt = 12
echo note: bench-only bias sources drive the ladder pins. Each OTA current is that of the code from the thermometer DAC and reference mix of spec/dac.tsv and vrefn vrefp and vcm are the OTA bench stand-ins
echo bench_bias = 1

* Results live in a plot of their own, each AC run in its own plot that is dropped once read
setplot new
set keep = $curplot

* Figures of each code in dB: gain at 10 kHz, 615 kHz, 640 kHz and 900 kHz
let g10 = vector(32) * 0
let g615 = vector(32) * 0
let g640 = vector(32) * 0
let g900 = vector(32) * 0
let done = vector(32) * 0
let want = vector(32) * 0
let visits = 0

* Search: phase 1 reads codes 0 and 31, 2 bisects, 3 checks the fall, 4 takes the nearest of all codes
let target = 4.5
let floor_db = 1.0
let ceiling_db = 40.0
let phase = 1
let lower = 0
let upper = 31
let code = -1
let full = 0
let want[0] = 1
let want[31] = 1

while phase < 9
  * Simulate every code asked for and not yet run
  let k = 0
  while k < 32
    if want[k] > done[k]
      alter vcode dc = k
      ac lin 179 10k 900k
      set acp = $curplot
      let gdb = db(v(outp) - v(outn))
      setplot $keep
      let f = {$acp}.frequency
      let g10[k] = {$acp}.gdb[0]
      let g615[k] = {$acp}.gdb[121]
      let g640[k] = {$acp}.gdb[126]
      let g900[k] = {$acp}.gdb[178]
      let done[k] = 1
      let visits = visits + 1
      let visit = visits
      let f10 = real(f[0])
      let f615 = real(f[121])
      let f640 = real(f[126])
      let f900 = real(f[178])
      let gain10 = g10[k]
      let gain615 = g615[k]
      let gain640 = g640[k]
      let gain900 = g900[k]
      print visit k f10 f615 f640 f900 gain10 gain615 gain640 gain900 >> tune.txt
      destroy $acp
    end
    let k = k + 1
  end

  * Phase 1: both ends read; a curve that starts below the target leaves code 0
  if phase = 1
    if g640[31] - g640[0] < target
      let upper = 0
    end
    let phase = 2
  else
    * Phase 2: bisect while the bracket is wider than one code
    if phase = 2
      if upper - lower > 1
        let middle = floor((lower + upper) / 2)
        if done[middle] = 1
          if g640[31] - g640[middle] >= target
            let lower = middle
          else
            let upper = middle
          end
        else
          let want[middle] = 1
        end
      else
        * Nearest of the bracket, the wider code on a tie, then its neighbours
        let code = upper
        if abs(g640[31] - g640[upper] - target) > abs(g640[31] - g640[lower] - target)
          let code = lower
        end
        if code > 0
          let want[code - 1] = 1
        end
        if code < 31
          let want[code + 1] = 1
        end
        let phase = 3
      end
    else
      * Phase 3: the figure must fall at every step of the visited codes, in code order, except
      * for a rise that ends below the floor or starts above the ceiling (ripple under the tone)
      if phase = 3
        let falls = 1
        let seen = 0
        let previous = 0
        let k = 0
        while k < 32
          if done[k] = 1
            let figure = g640[31] - g640[k]
            if seen = 1
              if figure >= previous & figure >= floor_db & previous <= ceiling_db
                let falls = 0
              end
            end
            let previous = figure
            let seen = 1
          end
          let k = k + 1
        end
        if falls = 1
          let phase = 9
        else
          let full = 1
          let want = vector(32) * 0 + 1
          let phase = 4
        end
      else
        * Phase 4: every code is read; take the nearest, the wider code on a tie
        let code = 0
        let k = 1
        while k < 32
          if abs(g640[31] - g640[k] - target) <= abs(g640[31] - g640[code] - target)
            let code = k
          end
          let k = k + 1
        end
        let phase = 9
      end
    end
  end
end

* Read the bias at the chosen code
alter vcode dc = code
op
let unit_ua = v(iset)
let vcm_v = v(vcm)
set opp = $curplot
setplot $keep
let result_code = code
let result_full = full
print result_code result_full visits >> tune.txt
setplot $opp
print unit_ua vcm_v >> tune.txt
.endc

.end
