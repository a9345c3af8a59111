* core_decision: cmp_core alone, falling clock edge to dout 2 mV past the trip, CM 0.1 V to VDD - 0.1 V
*
* The core as the converter wires it: vin through 5 kOhm of kit poly from a bench source; vdac
* from a bench source through about 250 Ohm of kit poly (the drivers' settling) onto one
* cap_cmim of the array's C_tot (7.6 pF), then through XRk (5 kOhm) to vdk; the clock from a
* kit buffer; dout loaded by a kit buffer as the controller's input; trim at its zero code,
* force pins low (the range detector live). One ngspice session: the transient stops at its
* first step past 1 ns after each rising edge (an exact 'time =' stop was stepped over on the
* extracted core), the control section reads the held decision and sets the sources for the
* next probe, one probe a clock cycle.
* Program: V_SW by bisection on the bottom plate's source (sel); then at each vdac level
* (0.1, 0.3, 0.5, 0.7, 0.9 V, VDD - 0.1 V, and V_SW -18, -4.5, 0, +4.5, +18 mV, as top-plate
* levels; the source set from V_SW's by the top plate's share of a bottom-plate step, 0.986,
* one cycle to settle, the top plate read, and only when it missed the level by more than
* 3 mV the source corrected once and one more cycle) the trip of vin by a 7-probe bisection over
* +-12 mV (0.19 mV; when it lies at the edge, once more over +-96 mV and then over +-12 mV about
* what that found), then three probes
* alternating 2 mV below and above it. Probes 2 (rising) and 3 (falling) are timed from clk falling (50 %) to dout's last
* crossing of VDD/2 (review D6); a probe whose dout is wrong after the half period, did not
* move, or crossed more than once counts as the whole half period (20.8 ns); a level with no
* trip within +-96 mV ends the program there with the half period.
* Prints tdec_ns (the worst), vsw_mv, sel at 0.1 V and VDD - 0.1 V (review R3).

Vdda vdda 0 {vdd}
* the bench clock without corners (a pulse's corners lost their breakpoints after a resume:
* 'timestep too small' at fast), about 0.35 ns edges, 50 % at 20.83 ns + k 41.67 ns
Bclk clksrc 0 V = {vdd} / 2 * (1 + tanh(40 * sin(2 * pi * (time - 20.8333n) / 41.6667n)))
XBclk clk clksrc vdda 0 sg13g2_buf_4
* the clock wire from the controller's clock buffer to the core: about 100 um of Metal2 and
* Metal3, 20 fF (doc/failures.md 40)
Cclkw clk 0 20f
Vvin vsrc 0 dc 0.6
XRs vsrc vin 0 rppd w=1u l=18.5u
* the array as the drivers drive it: the bottom plate from a source through the drivers'
* resistance, the top plate (vdac) floating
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

* gear at reltol 1e-4, rshunt 1 TOhm (doc/failures.md 49). The trapezoidal rule at 1e-4 rang
* point to point on clk and the clock buffer's inner node while a latch regenerated and
* stopped with 'timestep too small' on the core redrawn with the V_LO gate's Schmitt trigger:
* at tt at the first level about V_SW (node clk), and with rshunt in snorad's configuration at
* 1.84 us (node xbclk.net1), where the same deck with cmp_core's netlist ran through: the rule's
* stops follow the netlist's order, not the circuit. Gear damps that ringing; at 1e-4 it cost a
* quarter more than trap. (At 1e-3 and 3e-4 trap stopped as well, so too with xmu 0.45 or gmin
* 1e-15; gear at 1e-3, and trap with xmu 0.3, damped the regeneration so that probes at slow and
* fast did not decide in the half period.) rshunt gives every node a path at DC (1 pA at 1 V;
* it moves the floating top plate by under 0.1 uV over a level's probes), as char has it. A
* stopped transient ends the run (exit 3) rather than start it again from zero: the guard after
* each resume (the stop is set from tk as printed to six digits, so the last step may lie up to
* 5 ps short of tk; 50 ps is the margin).
.option reltol=1e-4 method=gear rshunt=1e12
* the program's length bounds the transient: 2 + 12 + 1 + 11 x (2 + 7 + 7 + 7 + 3) = 301 cycles at most
.tran 0.5n 12600n uic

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
* --- V_SW: the lowest vdac with sel = 1, two cycles a probe (sel is captured at the falling edge)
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
* the top plate at V_SW (vsw) and its bottom-plate source (ssw), from which the levels are set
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
* --- the levels
let lv = vector(11)
let lv[0] = 0.1
let lv[1] = 0.3
let lv[2] = 0.5
let lv[3] = 0.7
let lv[4] = 0.9
let lv[5] = vdd - 0.1
let lv[6] = vsw - 0.018
let lv[7] = vsw - 0.0045
let lv[8] = vsw
let lv[9] = vsw + 0.0045
let lv[10] = vsw + 0.018
let worst = 0
let i = 0
repeat 11
  let sl = ssw + (lv[i] - vsw) / 0.986
  alter vdac dc = $&sl
  let tk = tk + per
  delete all
  stop when time > $&tk
  resume
  if time[length(time)-1] < tk - 50p
    quit 3
  end
  let l = v(top)[length(time)-1]
  * once more when it missed: the source corrected by what the top plate missed the level by
  if abs(l - lv[i]) > 0.003
    let sl = sl + lv[i] - l
    alter vdac dc = $&sl
    let tk = tk + per
    delete all
    stop when time > $&tk
    resume
    if time[length(time)-1] < tk - 50p
      quit 3
    end
    let l = v(top)[length(time)-1]
  end
  * trip of vin: the lowest vin deciding 1
  let w = 0.012
  let pass = 0
  let again = 1
  while again > 0
    let lo0 = l - w
    let hi0 = l + w
    let lo = lo0
    let hi = hi0
    repeat 7
      let mid = (lo + hi) / 2
      alter vvin dc = $&mid
      let tk = tk + per
      delete all
stop when time > $&tk
      resume
      if time[length(time)-1] < tk - 50p
        quit 3
      end
      let d = v(dout)[length(time)-1]
      if d > half
        let hi = mid
      else
        let lo = mid
      end
    end
    let again = 0
    if pass = 0
      if lo = lo0
        let again = 1
      end
      if hi = hi0
        let again = 1
      end
    end
    let w = 8 * w
    let pass = pass + 1
  end
  * no trip within +-96 mV of vdac: the core does not compare at this level, its decision time
  * is the half period, and nothing the rest of the program finds can lower the worst
  let none = 0
  if pass > 1
    if lo = lo0
      let none = 1
    end
    if hi = hi0
      let none = 1
    end
  end
  if none > 0
    echo "# level $&l V: no trip within +-96 mV of vdac; the decision counts as the half period"
    let tdec_ns = per / 2 * 1e9
    print tdec_ns
    rusage time
    quit
  end
  let trip = hi
  * after the widened pass the trip is known to 1.5 mV only, too coarse for probes 2 mV from
  * it: 7 more probes over +-12 mV about it (0.19 mV)
  if pass > 1
    let lo = trip - 0.012
    let hi = trip + 0.012
    repeat 7
      let mid = (lo + hi) / 2
      alter vvin dc = $&mid
      let tk = tk + per
      delete all
stop when time > $&tk
      resume
      if time[length(time)-1] < tk - 50p
        quit 3
      end
      let d = v(dout)[length(time)-1]
      if d > half
        let hi = mid
      else
        let lo = mid
      end
    end
    let trip = hi
  end
  * three probes, 2 mV below, above, below the trip; probe 1 follows the bisection (unknown start)
  let j = 0
  let wl = 0
  repeat 3
    let want = 1
    if j = 0
      let want = 0
    end
    if j = 2
      let want = 0
    end
    let vp = trip - 0.002 + want * 0.004
    alter vvin dc = $&vp
    let tk = tk + per
    delete all
stop when time > $&tk
    resume
    if time[length(time)-1] < tk - 50p
      quit 3
    end
    if j > 0
      let tf = tk - 1n - per / 2
      let tb = tf - 0.5n
      let tc = tf - 2n
      let d = v(dout)[length(time)-1]
      meas tran b find v(dout) at=$&tb
      let ok = 0
      if want > 0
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
      if dl > wl
        let wl = dl
      end
    end
    if i = 0
      let sel_at_bottom = v(sel)[length(time)-1] / vdd
    end
    if i = 5
      let sel_at_top = v(sel)[length(time)-1] / vdd
    end
    let j = j + 1
  end
  let wl_ns = wl * 1e9
  let trip_mv = (trip - l) * 1e3
  echo "# level $&l V: trip $&trip_mv mV from vdac, worst $&wl_ns ns"
  if wl > worst
    let worst = wl
  end
  let i = i + 1
end
print sel_at_bottom
print sel_at_top
let tdec_ns = worst * 1e9
print tdec_ns
rusage time
.endc
.end
