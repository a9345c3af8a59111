* f1_nand_low: cmp_core's NAND3 path forced (fnand = 1) below V_SW and the NOR3 (fnor = 1) above it, falling edge to dout 2 mV past the trip
*
* Review F1: after a falling step of vdac across V_SW the detector's sel can be a cycle late, so
* the NAND3 path decides below V_SW; after a rising step sel can be late too, and the NOR3 path
* decides above V_SW. This deck times each path on the wrong side of V_SW. Circuit, clock,
* stop/resume, level setting and timing are core_decision's (benches/core_decision.sp), so its
* figures compare with that row's: vin through 5 kOhm, vdac from a source through 250 Ohm onto one
* cap_cmim of the array's C_tot, then XRk to vdk, the clock from a kit buffer, dout loaded by a
* kit buffer, trim at its zero code.
* Program: V_SW by core_decision's bisection with the detector live (fnand = 0, 6 probes, 1.5 mV);
* then fnand = 1 and, at the top-plate levels V_SW - 130, - 100, - 80, - 60, - 40, - 30, - 20, - 10,
* - 5 mV and V_SW + 4.5 mV (the last is core_decision's own point, the same run's reference; the
* levels reach down towards V_LO because f1_sel_step finds sel a cycle late after falling steps
* of 90 mV and more at slow); then fnand = 0, fnor = 1 and the levels V_SW + 5, + 10, + 20, + 40,
* + 60, + 80, + 100 mV; at each level, the level set and corrected once as
* core_decision does, the trip of vin by a 7-probe bisection over +-12 mV (once more over +-96 mV
* and +-12 mV when it lies at the edge), then three probes 2 mV below, above, below it; probes
* 2 (rising) and 3 (falling) timed from clk falling (50 %) to dout's last crossing of VDD/2; a
* wrong, unmoved or twice-crossing dout counts as the half period (20.8 ns). The top plate is read
* where core_decision reads it, 1 ns after a rising edge, inside the latches' reset kick: there it
* sits about 6 mV (slow) to 9 mV (tt) below its level at the falling edge, which f1_sel_step reads;
* the levels' offsets from V_SW hold, while V_SW and each trip from vdac carry that shift.
* Prints vsw_mv, tdec_m130_ns .. tdec_m5_ns and tdec_p4_ns (NAND3), tdec_ns (the worst of the
* nine below V_SW), tnor_p5_ns .. tnor_p100_ns and tnor_ns (their worst, NOR3), sel_min (the lowest
* sel over the NAND3 levels' timed probes, over VDD: 1 when forced, 0 when the V_LO gate took the
* force away) and sel_max (the highest over the NOR3 levels': 0 when forced); each level's line
* gives its own sel.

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
* 2 + 12 + 1 + 17 x (2 + 7 + 7 + 7 + 3) = 457 cycles at most
.tran 0.5n 19100n uic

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
* --- V_SW with the detector live, as core_decision finds it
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
* --- the NAND3 path forced from here on
alter vfnand dc = $&vdd
let lv = vector(17)
let lv[0] = vsw - 0.130
let lv[1] = vsw - 0.100
let lv[2] = vsw - 0.080
let lv[3] = vsw - 0.060
let lv[4] = vsw - 0.040
let lv[5] = vsw - 0.030
let lv[6] = vsw - 0.020
let lv[7] = vsw - 0.010
let lv[8] = vsw - 0.005
let lv[9] = vsw + 0.0045
let lv[10] = vsw + 0.005
let lv[11] = vsw + 0.010
let lv[12] = vsw + 0.020
let lv[13] = vsw + 0.040
let lv[14] = vsw + 0.060
let lv[15] = vsw + 0.080
let lv[16] = vsw + 0.100
let wv = vector(17)
let selmax = 0
let selmin = vdd
let i = 0
repeat 17
  * the NOR3 path forced from level 10 on
  if i = 10
    alter vfnand dc = 0
    alter vfnor dc = $&vdd
  end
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
  let none = 0
  if pass > 1
    if lo = lo0
      let none = 1
    end
    if hi = hi0
      let none = 1
    end
  end
  let wl = per / 2
  if none = 0
    let trip = hi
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
    * three probes, 2 mV below, above, below the trip; 2 and 3 timed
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
        let s = v(sel)[length(time)-1]
        if i < 10
          if s < selmin
            let selmin = s
          end
        else
          if s > selmax
            let selmax = s
          end
        end
      end
      let j = j + 1
    end
    let trip_mv = (trip - l) * 1e3
  else
    let trip_mv = 0
    echo "# no trip within +-96 mV of vdac: the decision counts as the half period"
  end
  let wv[i] = wl
  let lmv = (l - vsw) * 1e3
  let wl_ns = wl * 1e9
  let sl_v = v(sel)[length(time)-1] / vdd
  echo "# level V_SW $&lmv mV: trip $&trip_mv mV from vdac, worst $&wl_ns ns, sel $&sl_v"
  let i = i + 1
end
let tdec_m130_ns = wv[0] * 1e9
let tdec_m100_ns = wv[1] * 1e9
let tdec_m80_ns = wv[2] * 1e9
let tdec_m60_ns = wv[3] * 1e9
let tdec_m40_ns = wv[4] * 1e9
let tdec_m30_ns = wv[5] * 1e9
let tdec_m20_ns = wv[6] * 1e9
let tdec_m10_ns = wv[7] * 1e9
let tdec_m5_ns = wv[8] * 1e9
let tdec_p4_ns = wv[9] * 1e9
let tdec_ns = 0
let i = 0
repeat 9
  if wv[i] * 1e9 > tdec_ns
    let tdec_ns = wv[i] * 1e9
  end
  let i = i + 1
end
let tnor_p5_ns = wv[10] * 1e9
let tnor_p10_ns = wv[11] * 1e9
let tnor_p20_ns = wv[12] * 1e9
let tnor_p40_ns = wv[13] * 1e9
let tnor_p60_ns = wv[14] * 1e9
let tnor_p80_ns = wv[15] * 1e9
let tnor_p100_ns = wv[16] * 1e9
let tnor_ns = 0
let i = 10
repeat 7
  if wv[i] * 1e9 > tnor_ns
    let tnor_ns = wv[i] * 1e9
  end
  let i = i + 1
end
let sel_min = selmin / vdd
let sel_max = selmax / vdd
print tdec_m130_ns
print tdec_m100_ns
print tdec_m80_ns
print tdec_m60_ns
print tdec_m40_ns
print tdec_m30_ns
print tdec_m20_ns
print tdec_m10_ns
print tdec_m5_ns
print tdec_p4_ns
print tdec_ns
print tnor_p5_ns
print tnor_p10_ns
print tnor_p20_ns
print tnor_p40_ns
print tnor_p60_ns
print tnor_p80_ns
print tnor_p100_ns
print tnor_ns
print sel_min
print sel_max
rusage time
.endc
.end
