# flow: the controller through the kit's stock OpenROAD flow

`python3 flow/flow.py` takes rtl/snorad_ctrl.sv (top snorad_ctrl) through the stock
OpenROAD flow of $FLOW_HOME on the ihp-sg13g2 platform, from synthesis (yosys, slang front
end) to a routed design and the flow's final report:

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN finish

RUN is $SIGNOFF_DIR/orfs under signoff, else build/flow; the script empties it first and
nothing in it is committed. It then prints, as `name = number` lines:

| figure | from |
|---|---|
| route_violations | the detailed router's DRC report after routing (5_route_drc.rpt), which must agree with the count that the flow writes (detailedroute__route__drc_errors in 5_2_route.json) |
| setup_slack_slow_ns, hold_slack_slow_ns | worst setup and hold slack of the routed design at the slow corner (6_timing_slow.rpt) |
| setup_slack_fast_ns, hold_slack_fast_ns | the same at the fast corner (6_timing_fast.rpt) |

The two timing reports are OpenSTA's `report_checks -corner CORNER` (setup, then hold, the
three worst paths of each group), written by corner_timing.tcl in the flow's final step:
the routed design with the parasitics that step extracts (OpenRCX), clocks propagated, the
SDC's 5 % derate, one corner at a time. The script fails (exit 1) when the flow fails, when
a routed database (5_2_route.odb, 6_final.odb) is missing, when the SDC that the final step
read lacks the 0.95 / 1.05 derate, or when a report or a number is missing or garbled; it
prints no figure that it could not read. tests/test_flow_parse.py tests the parsing.

## Files

| file | what |
|---|---|
| config.mk | the design's settings for the stock flow (below) |
| constraint.sdc | clock, derate, drivers, port delays and loads, each number with its source |
| tracks.tcl | routing tracks on the cells' grid (MAKE_TRACKS) |
| fastroute.tcl | global-routing layers and a 0.3 layer adjustment (FASTROUTE_TCL) |
| corner_timing.tcl | each corner's path report of the routed design (POST_FINAL_REPORT_TCL) |
| flow.py | runs the flow and reads the figures |

## Settings and why

- CORNERS = slow fast, with the kit's sg13g2_stdcell Liberty: slow 1.08 V 125 C, fast
  1.32 V -40 C. The stock flow repairs only the one corner it is given otherwise.
  HOLD_SLACK_MARGIN = 0.1 ns: hold is repaired to 0.1 ns above zero at both corners.
- CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 um: Liberty's fanout limit of 8 binds the
  clock tree too (48 registers; the final report has no fanout, slew or capacitance
  violation).
- MAKE_TRACKS at 0.48 um across and 0.42 um up on Metal1 to Metal5 (the cells' site width
  and a ninth of the row) and a 0.3 layer adjustment. The platform's own tracks miss the
  cells' grid: with them (MAKE_TRACKS unset, the platform's fastroute.tcl; `make ... finish`
  under /usr/bin/time) the same design took 29 s of global and 109 s of detailed routing
  and 4.2 CPU-minutes in all, against 4 s, 40 s and 1.55 CPU-minutes with these settings
  (`python3 flow/flow.py` under /usr/bin/time); both ended with 0 violations.
- FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2: no decap cells. No metal fill (USE_FILL unset).
- CORE_UTILIZATION = 35 % inside the platform's 17.5 um ring margin, PLACE_DENSITY 0.60:
  404 cells (48 registers) on a 156.6 um square die, 40 % of the core after repair.
- NUM_CORES = 2 and TMPDIR = /tmp, set by flow.py: yosys's abc stalls on a long TMPDIR.
- `make lvs` of the flow fails as installed and is not run.

## Constraints (constraint.sdc)

- clk 41.667 ns (24 MHz); set_timing_derate -early 0.95 -late 1.05.
- dout: input delay 30.833 ns max (half a period, then the 10 ns decision time) and 20.833
  ns min (it changes no earlier than the falling edge), against clk's rising edge.
- lean, chan, trim_in: half a period (20.833 ns) max, 0 min: static or slow pins from the
  user's registers on clk.
- rst_n: 10 ns max, 0 min: released by the user's reset synchroniser on the rising edge.
  The release must clear the falling edge too, where the register behind rst_top (rn,
  clocked on the falling edge) recovers: at half a period, rst_n's release failed that
  recovery check by 3 ps at slow (-0.0034 ns), so the user must release rst_n in the first
  half of the cycle.
- bot, rst_top, hold (to the analog part): valid within 5 ns of the edge that launches them,
  as output delays of 15.833 ns against both edges: dac_drv needs 15 ns at slow to settle
  before the falling edge evaluates; rst_top also falls from the falling edge; a minimum of
  0 keeps each change after its edge (hold changes while clk is high, for a clean OR into
  the comparators' clock). Load 15 fF.
- code, valid (to the user's registers): half a period, load 10 fF. trim (the static trim
  feedthrough): 10 ns, load 10 fF. Drivers: sg13g2_buf_4 on clk, sg13g2_buf_2 elsewhere.

## Last figures

`signoff sim build/scratch_flow.toml flow --corner tt` (the [[bench]] flow of signoff's
configuration in a scratch copy), on commit 5088ffe with the controller's hold output in the
work tree:

| figure | value | row |
|---|---|---|
| route_violations | 0 | max 0 |
| setup_slack_slow_ns | 3.9576 | min 0 |
| hold_slack_slow_ns | 0.4322 | min 0 |
| setup_slack_fast_ns | 4.5751 | min 0 |
| hold_slack_fast_ns | 0.1793 | min 0 |

The worst setup paths are the analog outputs against their 5 ns budget (hold register to
rst_top); register to register the least setup slack at slow is 20.2 ns, and dout to the
registers 8.3 ns. The worst hold paths are register self-loops (valid) and rst_n's removal
at the registers. `python3 flow/flow.py` alone under /usr/bin/time: 83.2 s user + 9.7 s
sys = 1.55 CPU-minutes (78 s wall); the signoff run above 1.74 and 1.93 CPU-minutes in two
runs (101 and 110 s wall, with other work on the machine).
The same figures came from all three runs.
