* kick: cmp_core alone, the evaluate edge's disturbance of vin and vdk through their 5 kOhm
*
* The core wired as in core_decision.sp (vin through 5 kOhm of kit poly, the array's C_tot
* with its bottom plate driven through about 250 Ohm and its top plate (vdac) floating, XRk
* to vdk, clock from a kit buffer, dout into a kit
* buffer, trim at zero, force pins low). vin and vdac sit at one level for three cycles, with
* vin 1 mV above vdac; levels 0.1 V, 0.36 V, 0.62 V (about V_SW at tt) and VDD - 0.1 V. On the
* third cycle of each level, over 10 ns from the falling (evaluating) edge:
*   kick_vin_K  peak deviation of vin from its value 1 ns before the edge (mV), sign kept
*   kick_vdk_K  peak deviation of vdk from its value 1 ns before the edge (mV), sign kept
*   kick_diff_K peak change of (vin - vdk) over the first 1 ns (mV), before the latch
*               resolves: what the inputs disagree by while the decision forms (after it, the
*               regenerating nodes pull the two inputs apart by design)
*   q_vin_K     charge drawn through the vin source over the first 2 ns (fC, into the core)
* No row judges it; the figures go in the README and the datasheet.

Vdda vdda 0 {vdd}
* the bench clock without corners (a pulse's corners lost their breakpoints after a resume:
* 'timestep too small' at fast), about 0.35 ns edges, 50 % at 20.83 ns + k 41.67 ns
Bclk clksrc 0 V = {vdd} / 2 * (1 + tanh(40 * sin(2 * pi * (time - 20.8333n) / 41.6667n)))
XBclk clk clksrc vdda 0 sg13g2_buf_4
* the clock wire to the core, 20 fF, as in core_decision.sp
Cclkw clk 0 20f
* levels change 2 ns after a rising edge, three cycles each
Vvin vsrc 0 pwl(0 0.101 147n 0.101 147.2n 0.361 272n 0.361 272.2n 0.621 397n 0.621 397.2n {vdd-0.099})
XRs vsrc vin 0 rppd w=1u l=18.5u
Vdac vset 0 pwl(0 0.1 147n 0.1 147.2n 0.36 272n 0.36 272.2n 0.62 397n 0.62 397.2n {vdd-0.1})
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

.option reltol=3e-4 method=trap
.tran 0.1n 525n uic

.control
set num_threads=1
run
* third cycle of each level K (0: 0.1 V, 1: 0.36 V, 2: 0.62 V, 3: VDD - 0.1 V): its falling edge
let lv = vector(4)
let lv[0] = 0.1
let lv[1] = 0.36
let lv[2] = 0.62
let lv[3] = @vdda[dc] - 0.1
let tf = vector(4)
let tf[0] = 125n
let tf[1] = 250n
let tf[2] = 375n
let tf[3] = 500n
let k = 0
repeat 4
  let l = lv[k]
  let t0 = tf[k]
  let t1 = tf[k] + 10n
  let t2 = tf[k] + 1n
  let t3 = tf[k] + 2n
  let tr = tf[k] - 1n
  meas tran vin0 find v(vin) at=$&tr
  meas tran vdk0 find v(vdk) at=$&tr
  let dvin = v(vin) - vin0
  let dvdk = v(vdk) - vdk0
  let dd = v(vin) - v(vdk) - vin0 + vdk0
  let qin = -i(vvin)
  meas tran a1 max dvin from=$&t0 to=$&t1
  meas tran a2 min dvin from=$&t0 to=$&t1
  meas tran b1 max dvdk from=$&t0 to=$&t1
  meas tran b2 min dvdk from=$&t0 to=$&t1
  meas tran c1 max dd from=$&t0 to=$&t2
  meas tran c2 min dd from=$&t0 to=$&t2
  meas tran q integ qin from=$&t0 to=$&t3
  let kv = a1
  if abs(a2) > abs(a1)
    let kv = a2
  end
  let kd = b1
  if abs(b2) > abs(b1)
    let kd = b2
  end
  let kx = c1
  if abs(c2) > abs(c1)
    let kx = c2
  end
  let mv = 1000 * l
  let kv_mv = kv * 1e3
  let kd_mv = kd * 1e3
  let kx_mv = kx * 1e3
  let q_fc = q * 1e15
  echo "kick_vin_$&k = $&kv_mv"
  echo "kick_vdk_$&k = $&kd_mv"
  echo "kick_diff_$&k = $&kx_mv"
  echo "q_vin_$&k = $&q_fc"
  echo "# level $&mv mV: vin $&kv_mv mV, vdk $&kd_mv mV, vin - vdk $&kx_mv mV, $&q_fc fC through the vin source"
  let k = k + 1
end
rusage time
.endc
.end
