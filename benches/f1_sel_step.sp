* f1_sel_step: cmp_core's range detector with vdac stepped every cycle about V_SW, both directions
*
* Review F1: after a step of vdac across V_SW the detector's det may not reach its new side by the
* falling edge, and sel comes a cycle late. The core as core_decision wires it (benches/core_decision.sp:
* vdac from a source through 250 Ohm onto one cap_cmim of the array's C_tot, XRk to vdk, vin through
* 5 kOhm, the clock from a kit buffer, dout loaded by a kit buffer, trim at zero, force pins low);
* the source steps 1 ns after each rising edge, as the controller applies a trial there.
* Program: V_SW by bisection on the source (10 probes over +-48 mV, 0.09 mV, each read three cycles
* after its step so that the detector's speed does not enter), read on the top plate 0.3 ns
* before a falling edge; vin is then held at V_SW. One level a cycle from there on:
* - a grid: for x = 1, 2, 3, 5, 7, 10, 14, 20, 30, 50, 70 mV the top plate at V_SW + 100 (two
*   cycles, so that sel has settled whatever came before), - x, - 100 (two cycles), + x, - x,
*   + x, - x mV (kind 0: falling from far, the third cycle; kind 1: rising from far, the sixth;
*   kinds 2 and 3: falling and rising alternating, the last three);
* - then for kinds 0 and 1 each, the edge of the late window by an 8-probe bisection of x over
*   0.5 to 400 mV (1.6 mV), a probe being two cycles at V_SW +- 100 mV and one at V_SW -+ x.
* The source carries a running correction by what the top plate missed its level by 0.3 ns
* before the last falling edge (the latches' kicks move the floating top plate). Each judged
* cycle reports the top plate 0.3 ns before the falling edge (mV from V_SW), the margin of det's
* last crossing of VDD/2 before that edge (ns; negative when det crossed after it, -41.7 when it
* did not reach its side in the cycle, +41.7 when it was there already), and sel after the edge:
* right (with its delay from clk falling at 50 % to sel at VDD/2) or late (the flop took the
* old det: a cycle late), and the V_LO gate's lob at the edge (low: the NAND3 latch is held in
* reset, so a late sel passes its stale decision). The flop's master inverter is starved, so
* det at VDD/2 is not yet a captured det: the late flag, not the det margin, is the verdict.
* Prints win_farfall_mv, win_farrise_mv (the bisection: the largest |top - V_SW| found late,
* 0 when none), ok_farfall_mv, ok_farrise_mv (the smallest found right, 0 when none), win_fall_mv,
* win_rise_mv (the grid, alternating: the largest late |top - V_SW|) and sel_ns (the worst
* clk-to-sel delay of a sel that moved).

Vdda vdda 0 {vdd}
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

* integration as core_decision (trap at reltol 1e-4, doc/failures.md 39; rshunt 1 TOhm as there,
* doc/failures.md 49)
.option reltol=1e-4 method=trap rshunt=1e12
* 2 + 30 + 1 + 11 x 9 + 2 x 24 = 180 cycles
.tran 0.5n 7600n uic

.control
set num_threads=1
save v(sel) v(clk) v(top) v(xc.xd.det) v(xc.lob)
let per = 41.6667n
let half = @vdda[dc] / 2
let vdd = @vdda[dc]
let tk = 105.1667n
delete all
stop when time > $&tk
run
* --- V_SW: the lowest source with sel = 1, three cycles a probe
let lo = 0.52 * vdd - 0.048
let hi = 0.52 * vdd + 0.048
repeat 10
  let mid = (lo + hi) / 2
  alter vdac dc = $&mid
  let tk = tk + 3 * per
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
let te = tk - 1n - per / 2 - 0.3n
meas tran vsw find v(top) at=$&te
let ssw = hi
let vsw_mv = vsw * 1e3
print vsw_mv
alter vvin dc = $&vsw
* --- the grid's schedule: level offset from V_SW and kind (-1: not judged)
let xs = vector(11)
let xs[0] = 0.001
let xs[1] = 0.002
let xs[2] = 0.003
let xs[3] = 0.005
let xs[4] = 0.007
let xs[5] = 0.010
let xs[6] = 0.014
let xs[7] = 0.020
let xs[8] = 0.030
let xs[9] = 0.050
let xs[10] = 0.070
let ng = 99
let sch = vector(ng)
let sck = vector(ng)
let i = 0
repeat 11
  let b = 9 * i
  let sch[b] = 0.100
  let sck[b] = -1
  let sch[b + 1] = 0.100
  let sck[b + 1] = -1
  let sch[b + 2] = -xs[i]
  let sck[b + 2] = 0
  let sch[b + 3] = -0.100
  let sck[b + 3] = -1
  let sch[b + 4] = -0.100
  let sck[b + 4] = -1
  let sch[b + 5] = xs[i]
  let sck[b + 5] = 1
  let sch[b + 6] = -xs[i]
  let sck[b + 6] = 2
  let sch[b + 7] = xs[i]
  let sck[b + 7] = 3
  let sch[b + 8] = -xs[i]
  let sck[b + 8] = 2
  let i = i + 1
end
* results by kind
let win = vector(4) * 0
let okx = vector(2) * 0
let selw = 0
let corr = 0
* bisection state, kinds 0 and 1
let blo = vector(2) * 0 + 0.0005
let bhi = vector(2) * 0 + 0.400
let nb = 24
let h = 2
let n = 0
repeat 147
  * this cycle's level and kind
  if n < ng
    let off = sch[n]
    let kind = sck[n]
  else
    let kb = 0
    if n > ng + nb - 1
      let kb = 1
    end
    let bx = (blo[kb] + bhi[kb]) / 2
    let sg = 1 - 2 * kb
    * three cycles a probe: h = 0, 1 at V_SW +- 100 mV, h = 2 the probe
    let h = h + 1
    if h > 2
      let h = 0
    end
    if h < 2
      let off = sg * 0.100
      let kind = -1
    else
      let off = -sg * bx
      let kind = kb
    end
  end
  let lvl = vsw + off
  let sl = ssw + off / 0.986 + corr
  alter vdac dc = $&sl
  let t0 = tk
  let tk = tk + per
  delete all
  stop when time > $&tk
  resume
  if time[length(time)-1] < tk - 50p
    quit 3
  end
  let tf = tk - 1n - per / 2
  let te = tf - 0.3n
  let tc = tf - 2n
  meas tran vt find v(top) at=$&te
  let corr = corr + lvl - vt
  if kind > -1
    let want = 0
    if vt > vsw
      let want = 1
    end
    let off_mv = (vt - vsw) * 1e3
    * det: its last crossing of VDD/2 in this cycle, against the falling edge
    let t0d = t0 + 0.1n
    meas tran d0 find v(xc.xd.det) at=$&t0d
    let d1 = v(xc.xd.det)[length(time)-1]
    let m = per
    if d1 > half
      if want = 0
        let m = -per
      end
    else
      if want > 0
        let m = -per
      end
    end
    if m > 0
      let moved = 0
      if d0 > half
        if want = 0
          let moved = 1
        end
      else
        if want > 0
          let moved = 1
        end
      end
      if moved > 0
        let tend = tk - 0.1n
        meas tran tx when v(xc.xd.det)=$&half cross=LAST from=$&t0d to=$&tend
        let m = tf - tx
      end
    end
    * sel after the edge: right or a cycle late
    let s = v(sel)[length(time)-1]
    let late = 1
    if s > half
      if want > 0
        let late = 0
      end
    else
      if want = 0
        let late = 0
      end
    end
    let tsel = 0
    if late = 0
      meas tran sb find v(sel) at=$&tc
      let moved = 0
      if sb > half
        if want = 0
          let moved = 1
        end
      else
        if want > 0
          let moved = 1
        end
      end
      if moved > 0
        meas tran ts trig v(clk) val=$&half fall=1 td=$&tc targ v(sel) val=$&half cross=1 td=$&tc
        let tsel = ts
        if ts > selw
          let selw = ts
        end
      end
    end
    if n < ng
      if late > 0
        if abs(off_mv) > win[kind]
          let win[kind] = abs(off_mv)
        end
      end
    else
      if late > 0
        let blo[kind] = bx
        if abs(off_mv) > win[kind]
          let win[kind] = abs(off_mv)
        end
      else
        let bhi[kind] = bx
        let okx[kind] = abs(off_mv)
      end
    end
    meas tran lb find v(xc.lob) at=$&te
    let m_ns = m * 1e9
    let tsel_ns = tsel * 1e9
    echo "# cycle $&n kind $&kind (0/1 fall/rise from 100 mV, 2/3 fall/rise alternating): top $&off_mv mV from V_SW, det margin $&m_ns ns, sel late $&late, clk-to-sel $&tsel_ns ns, lob $&lb V"
  end
  let n = n + 1
end
* the grid's far steps too: a late grid point above the bisection's edge is kept in win
let win_farfall_mv = win[0]
let win_farrise_mv = win[1]
let ok_farfall_mv = okx[0]
let ok_farrise_mv = okx[1]
let win_fall_mv = win[2]
let win_rise_mv = win[3]
let sel_ns = selw * 1e9
print win_farfall_mv
print ok_farfall_mv
print win_farrise_mv
print ok_farrise_mv
print win_fall_mv
print win_rise_mv
print sel_ns
rusage time
.endc
.end
