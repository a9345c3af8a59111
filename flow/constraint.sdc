# snorad_ctrl: timing constraints for the kit's stock OpenROAD flow (flow/flow.py).
# Ports: clk, rst_n, dout, lean, chan[1:0], trim_in[4:0] in; bot[9:0], rst_top, hold,
# code[7:0], valid, trim[4:0] out. Times in ns, loads in pF (the kit's Liberty units).
current_design snorad_ctrl

# 24 MHz: twelve cycles a conversion at 2 MS/s (specification)
set clk_period 41.667
set half [expr {$clk_period / 2.0}]
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % derate, early and late, on cells and nets (specification's timing rows)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers: the clock comes from the chip's clock buffer, the other inputs from the user's
# logic or from the comparator core's output buffer (mux_tg); a buf_4 for the clock and a
# buf_2 elsewhere stand for those drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set inputs [list rst_n lean {chan[*]} {trim_in[*]} dout]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports $inputs]

# dout, the comparator decision: the latches evaluate after the falling edge (half a period)
# and dout is valid within the 10 ns decision time (architecture: conversion and cycle
# timing; decision row <= 10 ns); it is held to the next falling edge, so it changes no
# earlier than the falling edge itself
set_input_delay -clock clk -max [expr {$half + 10.0}] [get_ports dout]
set_input_delay -clock clk -min $half [get_ports dout]

# lean, chan, trim_in: static or slow pins from the user's logic, registered there on clk;
# half a period covers the user's clock-to-output and wiring and leaves this block the
# other half
set slow_in [get_ports [list lean {chan[*]} {trim_in[*]}]]
set_input_delay -clock clk -max $half $slow_in
set_input_delay -clock clk -min 0.0 $slow_in

# rst_n: asynchronous assertion, released by the user's reset synchroniser on clk's rising
# edge. The release must also clear the falling edge, where the register behind rst_top
# (clocked on the falling edge) recovers: 10 ns covers the synchroniser's clock-to-output
# and wire and keeps it 10 ns clear of that edge (half a period, as for the other slow
# pins, sat on it and failed recovery by 3 ps at slow)
set_input_delay -clock clk -max 10.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# bot, rst_top, hold drive the analog part: bot the DAC drivers, which need 15 ns at slow to
# settle before the falling edge evaluates (dac_drv's sizing rule), rst_top the DAC's reset
# switch, hold the OR into the comparators' clock. Each must be valid within 5 ns of the
# edge that launches it (20.833 - 15 = 5.8 ns for bot): an output delay of half a period
# less 5 ns against both edges (bot and hold are launched at the rising edge, so the
# falling edge binds them; rst_top also falls from the falling edge). The minimum of 0
# keeps each change after its edge (hold must change while clk is high for a clean OR).
# Load: a driver's first inverter (up to 5.4 um of gate on bot9) plus about 100 um of wire
# to the analog part, 15 fF.
set analog_out [get_ports [list {bot[*]} rst_top hold]]
set_output_delay -clock clk -max [expr {$half - 5.0}] $analog_out
set_output_delay -clock clk -min 0.0 $analog_out
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$half - 5.0}] $analog_out
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $analog_out
set_load 0.015 $analog_out

# code, valid: to the user's registers on clk at the next rising edge; half a period for the
# user's wiring and setup. Load: a few gate inputs and the wire to them, 10 fF.
set user_out [get_ports [list {code[*]} valid]]
set_output_delay -clock clk -max $half $user_out
set_output_delay -clock clk -min 0.0 $user_out
set_load 0.010 $user_out

# trim: trim_in passed through to the NOR3 latch's static trim switches, which settle over
# many cycles; 10 ns of output delay keeps the feedthrough inside one period after trim_in's
# half period. Load: the switch gates of one trim bit and their wire, 10 fF.
set trim_out [get_ports {trim[*]}]
set_output_delay -clock clk -max 10.0 $trim_out
set_output_delay -clock clk -min 0.0 $trim_out
set_load 0.010 $trim_out
