# Design failures met on the way, with cause and fix

Each entry: what failed, in which run (all schematic, first cut, unless named), its cause,
and the fix now in the design. Where the fix changes the plan (architecture.md), it says so.

## DAC and drivers

1. **Long-L top-plate reset leaked more, not less** (plan: "long-L NMOS top-plate reset").
   Run: switch leakage against L at ff, 1.32 V, 85 C (DAC block benches, plain ngspice).
   Cause: the kit's lv NMOS has a reverse short-channel effect: at ff 85 C its Vt is 0.37 V at
   L = 0.13 um but 0.21 V at L = 0.4 um, so the off current per um of W at 1.32 V is 1.9 nA at
   0.13 um against 12 nA at 0.4 um. Fix (a change to the plan): the reset NMOS is at minimum L,
   w = 3 um, which also gives the least channel charge for its on-resistance. Droop over ten
   cycles at fast is -0.081 LSB at trial 255 (budget 0.1).
2. **Top plate undershot to -19 mV in cycle 0** (finding R2 bounds it at -20 mV).
   Run: conversion transient at tt and fast with a 240 fF stand-in for the comparators.
   Cause: the reset switch turned on while the bottom plates were still falling, so the top
   plate was clamped while charge was still moving through the array. Fix: an RC of about
   1.1 ns on the reset gate inside cdac (rppd 10.3 kOhm, cap_cmim 98 fF); the top plate now
   stays above -1.3 mV at tt, slow and fast.
3. **Reset leaves 0.30 LSB of a 0.3 V leftover at slow** (open, not fixed). In use the leftover
   is under 1 mV and clears fully; a large one comes only from power-up, whose first two
   conversions are invalid anyway. A wider switch would cost droop and injection.

## Range detector and mux

4. **A starved threshold gate with series starving devices was 2 to 3 times too slow.**
   Run: sel timing at slow (ss, 1.08 V, -40 C), 16 ns at +20 mV. Cause: the long triode devices
   in series took gain from the input devices. Fix: no separate starving devices; long input
   devices (0.15 um x 1 um) limit the NAND3's own mid-rail current to 1.23 uA at tt. The force
   inputs are merged into the starved output gate (an OAI21), saving a stage.
5. **An unstarved master inverter in the sel flop drew about 50 uA** where its input crossed
   mid-rail (fast DC sweep). Fix: both master inverters are current-starved.
6. **A DC solution sat at the slave latch's balance point** and showed a false 14 uA. Cause: a
   latch has no unique DC state. Fix in the benches: a .nodeset on the slave's state node, or
   currents taken from a transient, never from an operating point alone.
7. **sel is one cycle late within about 10 mV of V_SW at slow** (open by design): the
   detector's output is still moving at the falling edge. The plan relies on both comparator
   paths being valid near V_SW (the row overlap), so a late sel changes nothing that matters;
   the decision bench's fine points around V_SW check it.

## Bench wiring (no change to the IP)

8. **Every code came out of the controller twice as fast as the clock** (demo run at tt).
   Cause: the adc bridge between the analog clock and the controller had two thresholds, and
   passed an unknown state between them, so Verilog saw two rising edges (0 to x, x to 1) for
   each clock edge. Fix: one threshold (VDD/2) for every bridge into the logic.
