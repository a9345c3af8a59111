// logic_tb: self-checking bench of rtl/snorad_ctrl.sv around the real-number model (Icarus).
// Plusargs: +params=FILE (the model's), +phase=main|offset.
//   main    ramps at the peak slope of a 24.8 kHz sine at -2 dBFS and at an eighth of it,
//           rising and falling, lean = 1 and lean = 0; nine DC levels; channel changes; resets;
//           a wrong decision forced at each redundant step (1 to 8), both ways, by moving vin
//           for that one decision; on every cycle: hold, rst_top, the bottom plates, the trial's
//           decided bits and the code against the decided weights.
//   offset  the redundancy case of a model offset: a NOR3 offset of +3 LSB at step 1's trial
//           level alone (tests/cases/logic_spike.params) makes step 1 decide wrong for a DC
//           input 1.5 LSB above it; the code must still be within 1 LSB.
// The bench keeps its own cycle count (the first rising edge after rst_n rises starts cycle 0,
// then twelve cycles a conversion) and reads only the controller's ports and the model's
// parameters. Errors are in LSB of the model's array: x = vin / lsb_v, code centre code + 0.5.
// Bounds: the plan's 1.4 LSB (leaning) and 2.4 LSB (centred) by construction, plus a margin of
// the model's own effects made from its parameter file: the largest path offset (the NOR3's
// with its trim), the largest vdac error and three sigma of the noisier path, in LSB.
// Prints "check <name> ok|FAIL <what>" a check, "checks = N" (checks run) and
// "failures = N" (failed checks; a check that ran fewer times than its minimum fails).
`timescale 1ns/1ps
module logic_tb;
    localparam real TH = 20.833, TL = 20.834;           // 41.667 ns: 24 MHz
    localparam real PERIOD = TH + TL;
    localparam real A_PEAK = 0.5 * 0.794328;            // -2 dBFS of the 1.0 V full scale
    localparam real SLOPE_PEAK = 2.0 * 3.14159265358979 * 24.8e3 * A_PEAK;   // V/s

    logic clk = 1'b0, rst_n = 1'b1, lean = 1'b1;
    initial #1 rst_n = 1'b0;        // an edge, so that the asynchronous reset acts at once
    logic [1:0] chan = 2'd0;
    logic [4:0] trim_in;
    real  vin = 0.3;
    logic [9:0] bot; logic rst_top, hold, valid, dout, sel; logic [7:0] code; logic [4:0] trim;
    real  vdac;

    snorad_ctrl dut (.clk(clk), .rst_n(rst_n), .dout(dout), .lean(lean), .chan(chan),
                     .trim_in(trim_in), .bot(bot), .rst_top(rst_top), .hold(hold), .code(code),
                     .valid(valid), .trim(trim));
    snorad_afe_model afe (.vin(vin), .clk(clk), .rst(rst_top), .hold(hold), .d(bot), .trim(trim),
                          .fnand(1'b0), .fnor(1'b0), .dout(dout), .vdac(vdac), .sel(sel));
    assign trim_in = afe.trim_code[4:0];

    // step k (1..10) drives bot[10-k]; its weight
    function automatic int wk(input int k);
        case (k)
            1: wk = 110; 2: wk = 64; 3: wk = 32; 4: wk = 16; 5: wk = 16;
            6: wk = 8;   7: wk = 4;  8: wk = 2;  9: wk = 2;  10: wk = 1;
            default: wk = 0;
        endcase
    endfunction
    function automatic int units(input logic [9:0] b);
        units = 0;
        for (int k = 1; k <= 10; k++) if (b[10 - k]) units += wk(k);
    endfunction
    // the first trial's pattern for each lean (T_1 = 110 + u, u from bits of the later steps)
    localparam logic [9:0] T1_RISE = 10'b10_0000_0000;  // u = 0
    localparam logic [9:0] T1_CENT = 10'b10_0100_0100;  // u = 18 = 16 + 2
    localparam logic [9:0] T1_FALL = 10'b10_1000_1000;  // u = 36 = 32 + 4

    // ---- checks: aggregated by name ----
    localparam int C_RESET = 0, C_HOLD = 1, C_RSTTOP = 2, C_BOT = 3, C_SUM = 4, C_PREFIX = 5,
                   C_LR_FAST = 6, C_LF_FAST = 7, C_LR_SLOW = 8, C_LF_SLOW = 9,
                   C_CR_FAST = 10, C_CF_FAST = 11, C_CR_SLOW = 12, C_CF_SLOW = 13,
                   C_DC = 14, C_CHAN = 15, C_CHAN_MID = 16, C_CHAN_HIST = 17,
                   C_RED1 = 18,             // C_RED1 + k - 1 for step k = 1..8
                   C_OFFSET = 26, NC = 27;
    string cname[NC];
    int    nrun[NC], nbad[NC], nmin[NC];
    string first_bad[NC];
    real   worst[NC];              // the largest |error| (LSB) of a code check, for the report
    initial begin
        cname[C_RESET] = "reset_valid";      cname[C_HOLD] = "hold_cycle0";
        cname[C_RSTTOP] = "rst_top_first_half"; cname[C_BOT] = "bot_zero_cycles_0_11";
        cname[C_SUM] = "code_sum_of_weights"; cname[C_PREFIX] = "trial_carries_decisions";
        cname[C_LR_FAST] = "lean1_rise_peak_slope"; cname[C_LF_FAST] = "lean1_fall_peak_slope";
        cname[C_LR_SLOW] = "lean1_rise_slow";  cname[C_LF_SLOW] = "lean1_fall_slow";
        cname[C_CR_FAST] = "lean0_rise_peak_slope"; cname[C_CF_FAST] = "lean0_fall_peak_slope";
        cname[C_CR_SLOW] = "lean0_rise_slow";  cname[C_CF_SLOW] = "lean0_fall_slow";
        cname[C_DC] = "dc_levels";           cname[C_CHAN] = "chan_change_valid";
        cname[C_CHAN_MID] = "chan_change_mid_conversion"; cname[C_CHAN_HIST] = "chan_history_cleared";
        for (int k = 1; k <= 8; k++) cname[C_RED1 + k - 1] = $sformatf("redundancy_step%0d", k);
        cname[C_OFFSET] = "redundancy_offset_step1";
        for (int i = 0; i < NC; i++) begin
            nrun[i] = 0; nbad[i] = 0; nmin[i] = 0; first_bad[i] = ""; worst[i] = -1.0;
        end
    end
    task automatic check(input int id, input bit ok, input string what);
        nrun[id]++;
        if (!ok) begin
            nbad[id]++;
            if (nbad[id] == 1) first_bad[id] = what;   // (len() of an array's string reads wrong in Icarus 13)
        end
    endtask
    task automatic note_err(input int id, input real e);
        if (e < 0) e = -e;
        if (e > worst[id]) worst[id] = e;
    endtask

    // ---- stimulus: vin(t) = v0 + slope (t - tref), or a value for one falling edge ----
    real v0 = 0.3, slope = 0.0, tref = 0.0;     // slope in V/s
    bit  ovr = 0;
    real v_ovr;
    function automatic real vin_at(input real t);
        if (ovr) return v_ovr;
        return v0 + slope * (t - tref) * 1e-9;
    endfunction
    initial forever begin
        #(TL) clk = 1'b1;
        #(TH - 0.001) vin = vin_at($realtime + 0.001);   // the model reads vin at the edge
        #(0.001) clk = 1'b0;
    end

    // ---- the bench's own cycle count and the per-cycle checks ----
    int   cyc = -1;                // cycle of the running conversion, -1 in reset
    logic decb[1:10];              // dout as the controller takes it at the end of cycle k
    int   trial_u[1:10];           // each step's trial, in units
    logic [9:0] trial_pat[1:10];
    real  vin_fall[0:11];
    real  last_pos = 0.0, last_neg = 0.0;
    // the last conversion, for the main process
    int   r_code, r_valid, r_trial[1:10];
    logic r_dec[1:10];
    logic [9:0] r_t1;
    real  r_vin_last;
    event conv_done;
    int   nconv = 0;

    // In reset, and after rst_n rises until the rising edge that starts cycle 0, hold is high
    // and every bottom plate at 0; rst_top is high in reset and falls at the first falling edge
    // after rst_n rises: mid-cycle 0 when rst_n rises in a low half, half a cycle before cycle 0
    // when it rises in a high half (the bench releases it in both). In every later conversion
    // rst_top is high exactly in the first half of cycle 0.
    bit first_conv = 0;             // the conversion now running is the first after reset
    always @(negedge clk) begin
        last_neg = $realtime;
        if (cyc >= 0) vin_fall[cyc] = vin;
        #0.001;
        if (rst_n !== 1'b1 || cyc < 0) begin
            check(C_HOLD, hold === 1'b1, $sformatf("hold %b in or just after reset at %0.1f ns", hold, $realtime));
            check(C_RSTTOP, rst_top === (rst_n !== 1'b1), $sformatf("rst_top %b at %0.1f ns, rst_n %b", rst_top, $realtime, rst_n));
            check(C_BOT, bot === 10'd0, $sformatf("bot %b in or just after reset at %0.1f ns", bot, $realtime));
        end else begin
            check(C_HOLD, hold === (cyc == 0), $sformatf("hold %b in cycle %0d (second half) at %0.1f ns", hold, cyc, $realtime));
            check(C_RSTTOP, rst_top === 1'b0, $sformatf("rst_top %b in the second half of cycle %0d at %0.1f ns", rst_top, cyc, $realtime));
            if (cyc == 0 || cyc == 11)
                check(C_BOT, bot === 10'd0, $sformatf("bot %b in cycle %0d at %0.1f ns", bot, cyc, $realtime));
        end
    end

    always @(posedge clk) begin
        last_pos = $realtime;
        // dout as the controller samples it at this edge, which ends cycle cyc
        if (cyc >= 1 && cyc <= 10) decb[cyc] = dout;
        if (!rst_n) cyc = -1;
        else if (cyc < 0) begin cyc = 0; first_conv = 1; end
        else if (cyc == 11) begin cyc = 0; first_conv = 0; end
        else cyc = cyc + 1;
        #0.001;                        // after the controller's registers have moved
        if (rst_n !== 1'b1 || cyc < 0) begin
            check(C_HOLD, hold === 1'b1, $sformatf("hold %b in or just after reset at %0.1f ns", hold, $realtime));
            if (rst_n !== 1'b1)
                check(C_RSTTOP, rst_top === 1'b1, $sformatf("rst_top %b in reset at %0.1f ns", rst_top, $realtime));
            check(C_BOT, bot === 10'd0, $sformatf("bot %b in or just after reset at %0.1f ns", bot, $realtime));
        end else begin
            check(C_HOLD, hold === (cyc == 0), $sformatf("hold %b in cycle %0d at %0.1f ns", hold, cyc, $realtime));
            if (!(first_conv && cyc == 0))
                check(C_RSTTOP, rst_top === (cyc == 0), $sformatf("rst_top %b in the first half of cycle %0d at %0.1f ns", rst_top, cyc, $realtime));
            if (cyc == 0 || cyc == 11)
                check(C_BOT, bot === 10'd0, $sformatf("bot %b in cycle %0d at %0.1f ns", bot, cyc, $realtime));
            if (cyc >= 1 && cyc <= 10) begin
                // trial of step cyc: the decided bits of steps 1..cyc-1, then its own bit
                logic ok;
                ok = (bot[10 - cyc] === 1'b1);
                for (int k = 1; k < cyc; k++) if (bot[10 - k] !== decb[k]) ok = 0;
                check(C_PREFIX, ok, $sformatf("bot %b in cycle %0d, decisions so far %b%b%b%b%b%b%b%b%b",
                      bot, cyc, decb[1], decb[2], decb[3], decb[4], decb[5], decb[6], decb[7], decb[8], decb[9]));
                trial_u[cyc] = units(bot);
                trial_pat[cyc] = bot;
            end
            if (cyc == 11) begin
                int s;
                s = 0;
                for (int k = 1; k <= 10; k++) if (decb[k] === 1'b1) s += wk(k);
                check(C_SUM, code === s[7:0], $sformatf("code %0d, decided weights add to %0d at %0.1f ns", code, s, $realtime));
                r_code = code; r_valid = valid; r_vin_last = vin_fall[10]; r_t1 = trial_pat[1];
                for (int k = 1; k <= 10; k++) begin r_dec[k] = decb[k]; r_trial[k] = trial_u[k]; end
                nconv++;
                -> conv_done;
            end
        end
    end

    // edges of hold, rst_top and bot (outside reset): only just after a clock edge (registered,
    // glitch-free); rst_top rises only into cycle 0 and falls only at a falling edge, in cycle 0
    // or (the first after reset) before it
    always @(hold) if (rst_n === 1'b1 && $realtime > 0)
        check(C_HOLD, $realtime - last_pos < 1.0 && clk === 1'b1,
              $sformatf("hold moved to %b at %0.3f ns, not just after a rising edge", hold, $realtime));
    always @(rst_top) if (rst_n === 1'b1 && $realtime > 0)
        check(C_RSTTOP, (rst_top === 1'b1) ? ($realtime - last_pos < 1.0 && clk === 1'b1 && cyc == 0)
                                           : ($realtime - last_neg < 1.0 && clk === 1'b0 && cyc <= 0),
              $sformatf("rst_top moved to %b at %0.3f ns (cycle %0d)", rst_top, $realtime, cyc));
    always @(bot) if (rst_n === 1'b1 && $realtime > 0)
        check(C_BOT, $realtime - last_pos < 1.0 && clk === 1'b1,
              $sformatf("bot moved to %b at %0.3f ns, not just after a rising edge", bot, $realtime));

    // ---- helpers of the main process ----
    real lsb, margin;               // the model's LSB (V) and the margin (LSB)
    real x_last, err;

    task automatic next_code();
        @(conv_done);
        x_last = r_vin_last / lsb;
        err = r_code + 0.5 - x_last;
    endtask

    // to just after the next rising edge that starts cycle k
    task automatic wait_cycle(input int k);
        do begin
            @(posedge clk);
            #0.002;
        end while (cyc != k);
    endtask

    // rst_n low for two cycles, from 5 ns after a rising edge; released 1 ns after a rising
    // edge (a high half) and after a falling edge (a low half) in turn
    int nreset = 0;
    task automatic do_reset();
        @(posedge clk); #5 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        if (nreset % 2) @(negedge clk);
        #1 rst_n = 1'b1;
        nreset++;
    endtask

    // reset, then the three conversions after it: valid low, low, high
    task automatic reset_and_check();
        do_reset();
        next_code(); check(C_RESET, r_valid == 0, "conversion 1 after reset valid");
        next_code(); check(C_RESET, r_valid == 0, "conversion 2 after reset valid");
        next_code(); check(C_RESET, r_valid == 1, "conversion 3 after reset not valid");
    endtask

    // a ramp from vstart at s V/s, checked while the input at the last decision lies in
    // 0.1 V to VDD - 0.1 V
    task automatic ramp(input int id, input bit lean_v, input real vstart, input real s,
                        input real bound);
        real vend;
        lean = lean_v;
        v0 = vstart; slope = 0.0; tref = $realtime;
        reset_and_check();
        // the ramp starts at the first conversion after reset: restart it from vstart here
        v0 = vstart; slope = s; tref = $realtime;
        vend = (s > 0) ? afe.p_vdda - 0.1 : 0.1;
        forever begin
            next_code();
            if ((s > 0 && r_vin_last > vend) || (s < 0 && r_vin_last < vend)) break;
            if (r_vin_last >= 0.1 && r_vin_last <= afe.p_vdda - 0.1) begin
                note_err(id, err);
                check(id, r_valid == 1 && err <= bound + margin && err >= -(bound + margin),
                      $sformatf("code %0d valid %0d, input %0.3f LSB (%0.4f V): error %0.2f LSB against %0.2f",
                                r_code, r_valid, x_last, r_vin_last, err, bound + margin));
            end
        end
        slope = 0.0;
    endtask

    // DC at x LSB for n conversions
    task automatic dc(input real x, input int n);
        v0 = x * lsb; slope = 0.0;
        repeat (n) next_code();
    endtask

    // a wrong decision at step k: the input at step k's falling edge is 1 LSB on the wrong side
    // of the trial, at every other edge it is x; x is T_k + 3.5 (steps 1-4) or T_k + 0.5 LSB
    // (steps 5-8) above the trial for a wrong 0, as far below for a wrong 1. T_k is found by
    // converting x itself (at most four tries: x moves with T_k until they agree).
    task automatic redundancy_case(input int k, input bit wrong_one, input real x_start);
        real x, dlt, tk_probe;
        int  tries;
        bit  found;
        dlt = (k <= 4) ? 3.5 : 0.5;
        if (wrong_one) dlt = -dlt;
        x = x_start;
        found = 0;
        for (tries = 0; tries < 4 && !found; tries++) begin
            dc(x, 3);                                   // the third is centred (flat history)
            tk_probe = r_trial[k];
            if (r_trial[k] + dlt == x) found = 1;
            else x = r_trial[k] + dlt;
        end
        check(C_RED1 + k - 1, found, $sformatf("step %0d: no input found %0.1f LSB from its trial in 4 tries", k, dlt));
        if (!found) return;
        // the case: the next conversion at x, with vin moved for step k's decision only
        wait_cycle(k);
        v_ovr = (trial_u[k] + (wrong_one ? 1.0 : -1.0)) * lsb;
        ovr = 1;
        @(posedge clk); #0.002 ovr = 0;
        next_code();
        x_last = x;                                     // vin at the last decision is x
        err = r_code + 0.5 - x;
        note_err(C_RED1 + k - 1, err);
        check(C_RED1 + k - 1, r_trial[k] == tk_probe,
              $sformatf("step %0d: trial %0d, %0d when probed", k, r_trial[k], tk_probe));
        check(C_RED1 + k - 1, r_dec[k] === wrong_one,
              $sformatf("step %0d did not decide wrong (%b) for input %0.1f against trial %0d", k, r_dec[k], x, r_trial[k]));
        check(C_RED1 + k - 1, err <= 1.0 && err >= -1.0,
              $sformatf("step %0d decided %b against trial %0d, input %0.1f LSB: code %0d", k, r_dec[k], r_trial[k], x, r_code));
    endtask

    // ---- the model's margin from its parameter file ----
    function automatic real model_margin();
        real m_os, m_nl, v;
        int tc;
        m_os = 0.0; m_nl = 0.0;
        tc = afe.trim_code;
        for (int i = 0; i < afe.tab_n[afe.T_OSN]; i++) begin
            v = afe.tab_y[afe.T_OSN][i];
            if (v < 0) v = -v;
            if (v > m_os) m_os = v;
        end
        for (int i = 0; i < afe.tab_n[afe.T_OSR]; i++) begin
            v = afe.tab_y[afe.T_OSR][i] + (tc - 16) * afe.p_tstep_mv;
            if (v < 0) v = -v;
            if (v > m_os) m_os = v;
        end
        for (int i = 0; i < afe.tab_n[afe.T_NL]; i++) begin
            v = afe.tab_y[afe.T_NL][i] * 1e3;
            if (v < 0) v = -v;
            if (v > m_nl) m_nl = v;
        end
        v = (afe.p_noise_nand_mv > afe.p_noise_nor_mv) ? afe.p_noise_nand_mv : afe.p_noise_nor_mv;
        return (m_os + m_nl + 3.0 * v) * 1e-3 / lsb;
    endfunction

    // ---- the main process ----
    string phase;
    int failures, nchecks, nsamples;
    real vhi;
    initial begin
        if (!$value$plusargs("phase=%s", phase)) phase = "main";
        wait (afe.tab_ready);
        lsb = afe.lsb_v;
        margin = model_margin();
        vhi = afe.p_vdda - 0.1;
        $display("# model LSB %0.4f mV, margin of the model's effects %0.3f LSB, peak slope %0.1f V/ms",
                 lsb * 1e3, margin, SLOPE_PEAK * 1e-3);
        if (phase == "offset") begin
            nmin[C_RESET] = 3; nmin[C_HOLD] = 100; nmin[C_RSTTOP] = 100; nmin[C_BOT] = 10;
            nmin[C_SUM] = 7; nmin[C_PREFIX] = 70; nmin[C_OFFSET] = 8;
            lean = 1'b1;
            v0 = 129.5 * lsb; slope = 0.0;
            reset_and_check();
            repeat (4) begin
                next_code();
                check(C_OFFSET, r_trial[1] == 128 && r_dec[1] === 1'b0,
                      $sformatf("step 1: trial %0d decided %b (meant: 128, wrong 0)", r_trial[1], r_dec[1]));
                note_err(C_OFFSET, err);
                check(C_OFFSET, r_code + 0.5 - x_last <= 1.0 && r_code + 0.5 - x_last >= -1.0,
                      $sformatf("input %0.2f LSB: code %0d", x_last, r_code));
            end
        end else if (phase == "main") begin
            // ramps: at the peak slope and an eighth of it, from beyond each end (three
            // conversions before the range, so the first checked codes already lean)
            ramp(C_LR_FAST, 1, 0.1 - 3 * 12 * PERIOD * 1e-9 * SLOPE_PEAK, SLOPE_PEAK, 1.4);
            ramp(C_LF_FAST, 1, vhi + 3 * 12 * PERIOD * 1e-9 * SLOPE_PEAK, -SLOPE_PEAK, 1.4);
            ramp(C_LR_SLOW, 1, 0.1 - 3 * 12 * PERIOD * 1e-9 * SLOPE_PEAK / 8, SLOPE_PEAK / 8, 1.4);
            ramp(C_LF_SLOW, 1, vhi + 3 * 12 * PERIOD * 1e-9 * SLOPE_PEAK / 8, -SLOPE_PEAK / 8, 1.4);
            ramp(C_CR_FAST, 0, 0.1 - 3 * 12 * PERIOD * 1e-9 * SLOPE_PEAK, SLOPE_PEAK, 2.4);
            ramp(C_CF_FAST, 0, vhi + 3 * 12 * PERIOD * 1e-9 * SLOPE_PEAK, -SLOPE_PEAK, 2.4);
            ramp(C_CR_SLOW, 0, 0.1 - 3 * 12 * PERIOD * 1e-9 * SLOPE_PEAK / 8, SLOPE_PEAK / 8, 2.4);
            ramp(C_CF_SLOW, 0, vhi + 3 * 12 * PERIOD * 1e-9 * SLOPE_PEAK / 8, -SLOPE_PEAK / 8, 2.4);
            // nine DC levels, each near a code centre: the third conversion within 0.5 LSB + margin
            lean = 1'b1;
            for (int i = 0; i < 9; i++) begin
                real x;
                x = $floor((0.1 + i * (vhi - 0.1) / 8) / lsb) + 0.5;
                dc(x, 3);
                note_err(C_DC, err);
                check(C_DC, r_valid == 1 && err <= 0.5 + margin && err >= -(0.5 + margin),
                      $sformatf("input %0.2f LSB: code %0d", x_last, r_code));
            end
            // channel change at a conversion boundary (cycle 11), on a rising ramp, leaning
            lean = 1'b1;
            v0 = 0.15; slope = SLOPE_PEAK; tref = $realtime;
            reset_and_check();
            next_code();
            check(C_CHAN_HIST, r_t1 === T1_RISE, $sformatf("before the change: trial 1 %b, not leaning up", r_t1));
            if (cyc != 11) wait_cycle(11);
            #1 chan = 2'd1;
            next_code(); check(C_CHAN, r_valid == 0, "conversion 1 after the change valid");
            check(C_CHAN_HIST, r_t1 === T1_CENT, $sformatf("conversion 1 after the change: trial 1 %b, not centred", r_t1));
            next_code(); check(C_CHAN, r_valid == 0, "conversion 2 after the change valid");
            check(C_CHAN_HIST, r_t1 === T1_CENT, $sformatf("conversion 2 after the change: trial 1 %b, not centred", r_t1));
            next_code(); check(C_CHAN, r_valid == 1, "conversion 3 after the change not valid");
            check(C_CHAN_HIST, r_t1 === T1_RISE, $sformatf("conversion 3 after the change: trial 1 %b, not leaning up", r_t1));
            next_code(); check(C_CHAN, r_valid == 1, "conversion 4 after the change not valid");
            // a change in the middle of a conversion (cycle 5): that one and the next two low
            wait_cycle(5);
            #1 chan = 2'd0;
            next_code(); check(C_CHAN_MID, r_valid == 0, "the conversion with the change valid");
            next_code(); check(C_CHAN_MID, r_valid == 0, "conversion 1 after the change valid");
            check(C_CHAN_HIST, r_t1 === T1_CENT, $sformatf("conversion 1 after a mid change: trial 1 %b, not centred", r_t1));
            next_code(); check(C_CHAN_MID, r_valid == 0, "conversion 2 after the change valid");
            next_code(); check(C_CHAN_MID, r_valid == 1, "conversion 3 after the change not valid");
            slope = 0.0;
            // a wrong decision at each redundant step, each way, on a DC input (centred trials)
            lean = 1'b1;
            v0 = 0.5; reset_and_check();
            for (int k = 1; k <= 8; k++) begin
                redundancy_case(k, 1'b0, 40.0 + 21.0 * k);
                redundancy_case(k, 1'b1, 47.0 + 19.0 * k);
            end
            for (int i = 0; i < NC; i++) nmin[i] = 1;
            nmin[C_OFFSET] = 0;
            nmin[C_RESET] = 30; nmin[C_HOLD] = 5000; nmin[C_RSTTOP] = 5000; nmin[C_BOT] = 1000;
            nmin[C_SUM] = 500; nmin[C_PREFIX] = 5000; nmin[C_DC] = 9;
            nmin[C_LR_FAST] = 25; nmin[C_LF_FAST] = 25; nmin[C_CR_FAST] = 25; nmin[C_CF_FAST] = 25;
            nmin[C_LR_SLOW] = 200; nmin[C_LF_SLOW] = 200; nmin[C_CR_SLOW] = 200; nmin[C_CF_SLOW] = 200;
            nmin[C_CHAN] = 4; nmin[C_CHAN_MID] = 4; nmin[C_CHAN_HIST] = 5;
            for (int k = 1; k <= 8; k++) nmin[C_RED1 + k - 1] = 8;
        end else $fatal(1, "logic_tb: unknown +phase=%s", phase);

        // ---- report ----
        failures = 0; nchecks = 0; nsamples = 0;
        for (int i = 0; i < NC; i++) begin
            if (nmin[i] == 0 && nrun[i] == 0) continue;
            nchecks++;
            nsamples += nrun[i];
            if (nbad[i] > 0) begin
                failures++;
                $display("check %s FAIL %0d of %0d: %s", cname[i], nbad[i], nrun[i], first_bad[i]);
            end else if (nrun[i] < nmin[i]) begin
                failures++;
                $display("check %s FAIL ran %0d times, fewer than %0d", cname[i], nrun[i], nmin[i]);
            end else if (worst[i] >= 0.0)
                $display("check %s ok %0d, worst error %0.2f LSB", cname[i], nrun[i], worst[i]);
            else
                $display("check %s ok %0d", cname[i], nrun[i]);
        end
        $display("# the model's detector was a cycle late at %0d falling edges", afe.n_late);
        $display("checks = %0d", nchecks);
        $display("samples = %0d", nsamples);
        $display("conversions = %0d", nconv);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
