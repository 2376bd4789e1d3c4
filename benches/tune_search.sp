* Calibration search of the tuning code

* The tune and drift benches include this inside their .control blocks, with the code source vcode,
* the supply source vsup, a results plot named in $keep, at least v(outp), v(outn), v(vcm) and i(vsup)
* saved, and .option keepopinfo, so that each AC run leaves its operating point in the plot before
* its own. benches/tune_post.tcl replays the search on what it writes to tune.txt.

* Figures of each code in dB: gain at 10 kHz, 615 kHz, 640 kHz and 900 kHz
let g10 = vector(32) * 0
let g615 = vector(32) * 0
let g640 = vector(32) * 0
let g900 = vector(32) * 0
let done = vector(32) * 0
let vcm_at = vector(32) * 0
let idd_at = vector(32) * 0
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
      setplot previous
      set opp = $curplot
      let vcm_now = v(vcm)
      let idd_now = -1e6 * i(vsup)
      setplot $keep
      let vcm_at[k] = {$opp}.vcm_now
      let idd_at[k] = {$opp}.idd_now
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
      destroy $acp $opp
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

* Hold the chosen code, and print vcm and the supply current of its operating point
alter vcode dc = code
let result_code = code
let result_full = full
print result_code result_full visits >> tune.txt
let vcm_v = vcm_at[code]
let idd_ua = idd_at[code]
print vcm_v idd_ua >> tune.txt
