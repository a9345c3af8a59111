* decision_step: cmp_core's decision after the DAC steps across V_SW, falling clock edge to dout 2 mV past the trip
*
* In a conversion the DAC steps every cycle and the mux follows the range detector's sel, which
* is captured at the falling edge and can be a cycle late after a step across V_SW; the path
* on the far side of V_SW then decides (review F1, doc/failures.md 51). Circuit, clock,
* stop/resume, level setting and timing are core_decision's (benches/core_decision.sp), so the
* two decks' figures compare: vin through 5 kOhm, vdac from a source through 250 Ohm onto one
* cap_cmim of the array's C_tot, then XRk to vdk, the clock from a kit buffer, dout loaded by a
* kit buffer, trim at its zero code, force pins low (the range detector live); the source steps
* 1 ns after each rising edge, as the controller applies a trial there.
* Program: V_SW by core_decision's bisection (6 probes, 1.5 mV). Then nine step levels: the top
* plate at V_SW - 30, - 60, ..., - 150 mV after falling steps from V_SW + 100 mV, and at V_SW
* + 30, + 60, + 90, + 120 mV after rising steps from V_SW - 100 mV (make f1 found sel late after
* falling steps to V_SW - 113 mV and rising steps to V_SW + 77 mV at slow; the grid reaches past
* that, 30 mV a step: the worst found lies up to 30 mV inside a window's edge). A probe is three cycles with vin held: two at the far level (sel settles on its side
* whatever came before) and one at the level, whose decision is judged. At each level: the trip
* of vin, the lowest vin deciding 1 after the step, by a 7-probe bisection over the level + 8 mV
* +- 12 mV (0.19 mV; the top plate read 1 ns after a rising edge sits 6 to 12 mV below where
* the latches see it, as in core_decision; when the trip lies at the edge, once more over +-96 mV
* and then over +-12 mV about what that found); the bisection's first probe also reads the top
* plate as core_decision does, and when it missed the level by more than 3 mV the level's source
* is corrected once and the bisection starts again; then one probe 2 mV past the trip, timed, on
* the side where the decision differs from the far level's (above the trip after a falling step,
* where dout rises from the far level's 0; below it after a rising step; on the other side dout
* keeps the far level's decision and has no edge to time): from clk falling (50 %) to dout's
* last crossing of VDD/2; a dout that is wrong after the half period, did not move, or crossed
* more than once counts as the half period (20.8 ns).
* A level with no trip within +-96 mV ends the program with the half period.
* Prints vsw_mv; tstep_fall_ns and tstep_rise_ns (the worst after falling and after rising
* steps), tdec_step_ns (the worst of both); late_fall_mv and late_rise_mv (the largest distance
* from V_SW at which sel was still on the far side at the judged decision, 0 when never); each
* level's line gives sel at its timed probe, its trip and its time.

Vdda vdda 0 {vdd}
* the bench clock without corners, as core_decision's
Bclk clksrc 0 V = {vdd} / 2 * (1 + tanh(40 * sin(2 * pi * (time - 20.8333n) / 41.6667n)))
XBclk clk clksrc vdda 0 sg13g2_buf_4
Cclkw clk 0 20f
Vvin vsrc 0 dc 0.6
XRs vsrc vin 0 rppd w=1u l=18.5u
Vdac vset 0 dc 0.6
XRd vset bot 0 rppd w=4u l=3.6u
XCt top bot cap_cmim w=71.2u l=71.2u
XRk top vdk 0 rppd w=1u l=18.5u
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vfnand fnand 0 0
Vfnor fnor 0 0
XC vin vdk top clk t4 t3 t2 t1 t0 fnand fnor dout sel dnand dnor vdda 0 cmp_core
XBd doutb dout vdda 0 sg13g2_buf_1

* integration as core_decision (gear at reltol 1e-4, rshunt 1 TOhm; doc/failures.md 49)
.option reltol=1e-4 method=gear rshunt=1e12
* the program's length bounds the transient: 2 + 12 + 1 + 9 x 3 x (1 + 7 + 7 + 7 + 1) = 636 cycles at most
.tran 0.5n 26600n uic

.control
set num_threads=1
save v(dout) v(sel) v(clk) v(top)
let per = 41.6667n
let half = @vdda[dc] / 2
let vdd = @vdda[dc]
let tk = 105.1667n
delete all
stop when time > $&tk
run
* --- V_SW: the lowest vdac with sel = 1, two cycles a probe (core_decision's search)
let lo = 0.52 * vdd - 0.048
let hi = 0.52 * vdd + 0.048
repeat 6
  let mid = (lo + hi) / 2
  alter vdac dc = $&mid
  let tk = tk + 2 * per
  delete all
  stop when time > $&tk
  resume
  if time[length(time)-1] < tk - 50p
    quit 3
  end
  let s = v(sel)[length(time)-1]
  if s > half
    let hi = mid
  else
    let lo = mid
  end
end
alter vdac dc = $&hi
let tk = tk + per
delete all
stop when time > $&tk
resume
if time[length(time)-1] < tk - 50p
  quit 3
end
let vsw = v(top)[length(time)-1]
let ssw = hi
let vsw_mv = vsw * 1e3
print vsw_mv
* --- the step levels, offsets from V_SW: falling steps first, then rising steps
let xo = vector(9)
let i = 0
repeat 5
  let xo[i] = -0.030 * (i + 1)
  let i = i + 1
end
repeat 4
  let xo[i] = 0.030 * (i - 4)
  let i = i + 1
end
let wfall = 0
let wrise = 0
let latef = 0
let later = 0
let i = 0
repeat 9
  let x = xo[i]
  let fall = 1
  if x > 0
    let fall = 0
  end
  * the far level: 100 mV on the other side of V_SW
  let far = 0.1 - 0.2 * (1 - fall)
  let sf = ssw + far / 0.986
  let sl = ssw + x / 0.986
  let l = vsw + x
  * ph: 1 the bisection, 2 the timed probe, 4 done; set: the level not yet read
  let ph = 1
  let set = 0
  let nb = 0
  let pass = 0
  let w = 0.012
  let c = l + 0.008
  let lo0 = c - w
  let hi0 = c + w
  let lo = lo0
  let hi = hi0
  let trip = c
  let dl = 0
  let ok = 0
  let st = 0
  while ph < 4
    if ph = 1
      let vp = (lo + hi) / 2
    end
    if ph = 2
      let vp = trip - 0.002 + 0.004 * fall
    end
    * the probe: two cycles at the far level, then one at the level, vin held
    alter vvin dc = $&vp
    alter vdac dc = $&sf
    let tk = tk + 2 * per
    delete all
    stop when time > $&tk
    resume
    if time[length(time)-1] < tk - 50p
      quit 3
    end
    alter vdac dc = $&sl
    let tk = tk + per
    delete all
    stop when time > $&tk
    resume
    if time[length(time)-1] < tk - 50p
      quit 3
    end
    let d = v(dout)[length(time)-1]
    let s = v(sel)[length(time)-1]
    if set = 0
      * the level as read on the top plate after the first probe; the source corrected once, and
      * then the bisection starts again
      let set = 1
      let ltop = v(top)[length(time)-1]
      if abs(ltop - l) > 0.003
        let sl = sl + l - ltop
        let set = 2
      end
    end
    if set = 2
      let set = 1
    else
      if ph = 1
        if d > half
          let hi = vp
        else
          let lo = vp
        end
        let nb = nb + 1
        if nb = 7
          let nb = 0
          let trip = hi
          if pass = 0
            * at the edge of the first window: once over +-96 mV
            let edge = 0
            if lo = lo0
              let edge = 1
            end
            if hi = hi0
              let edge = 1
            end
            if edge > 0
              let pass = 1
              let lo0 = c - 8 * w
              let hi0 = c + 8 * w
              let lo = lo0
              let hi = hi0
            else
              let ph = 2
            end
          else
            if pass = 1
              let none = 0
              if lo = lo0
                let none = 1
              end
              if hi = hi0
                let none = 1
              end
              if none > 0
                let lv_mv = x * 1e3
                echo "# step to V_SW + $&lv_mv mV: no trip within +-96 mV; the decision counts as the half period"
                let tdec_step_ns = per / 2 * 1e9
                print tdec_step_ns
                rusage time
                quit
              end
              * the widened pass knows the trip to 2 mV only: 7 probes over +-12 mV about it
              let pass = 2
              let lo = trip - 0.012
              let hi = trip + 0.012
            else
              let ph = 2
            end
          end
        end
      else
        let tf = tk - 1n - per / 2
        let tb = tf - 0.5n
        let tc = tf - 2n
        meas tran b find v(dout) at=$&tb
        if ph = 2
          * dout leaves the far level's decision: timed
          let st = s
          let ok = 0
          if fall > 0
            if d > half
              if b < half
                let ok = 1
              end
            end
          else
            if d < half
              if b > half
                let ok = 1
              end
            end
          end
          let dl = per / 2
          if ok > 0
            meas tran t1 trig v(clk) val=$&half fall=1 td=$&tc targ v(dout) val=$&half cross=1 td=$&tb
            meas tran tl trig v(clk) val=$&half fall=1 td=$&tc targ v(dout) val=$&half cross=LAST td=$&tb
            if tl - t1 < 1p
              let dl = tl
            end
          end
          let ph = 4
        end
      end
    end
  end
  * sel at the timed decision: still on the far level's side is a late sel
  let late = 0
  if fall > 0
    if st > half
      let late = 1
    end
  else
    if st < half
      let late = 1
    end
  end
  let lv_mv = x * 1e3
  let trip_mv = (trip - l) * 1e3
  let dl_ns = dl * 1e9
  if late > 0
    echo "# step to V_SW + $&lv_mv mV: sel late, the far side's path decided; trip $&trip_mv mV from vdac, $&dl_ns ns"
    if fall > 0
      if abs(x) > latef
        let latef = abs(x)
      end
    else
      if abs(x) > later
        let later = abs(x)
      end
    end
  else
    echo "# step to V_SW + $&lv_mv mV: sel right; trip $&trip_mv mV from vdac, $&dl_ns ns"
  end
  if fall > 0
    if dl > wfall
      let wfall = dl
    end
  else
    if dl > wrise
      let wrise = dl
    end
  end
  let i = i + 1
end
let tstep_fall_ns = wfall * 1e9
let tstep_rise_ns = wrise * 1e9
let tdec_step_ns = tstep_fall_ns
if tstep_rise_ns > tdec_step_ns
  let tdec_step_ns = tstep_rise_ns
end
let late_fall_mv = latef * 1e3
let late_rise_mv = later * 1e3
print tstep_fall_ns
print tstep_rise_ns
print late_fall_mv
print late_rise_mv
print tdec_step_ns
rusage time
.endc
.end
