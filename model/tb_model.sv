// tb_model: the model run of SNORAD: rtl/snorad_ctrl.sv driving snorad_afe_model, built into
// build/model by `make model` (Verilator); Icarus runs the same sources.
// Plusargs:
//   +params=FILE      the model's parameter file (its trim_code drives trim_in)
//   +lean=0|1         the controller's lean input (default 1); chan is 0
//   +stim=dc          +levels=FILE (one level in V a line, '#' comments) +nconv=N (each level)
//   +stim=tri         +vmin=V +vmax=V +period_ns=T +nconv=N (starts at vmin, rising)
//   +stim=sine        +offset=V +amp=V +freq_hz=F +phase_deg=P +nconv=N
//   +stim=ramp        +vstart=V +slope=V/s +nconv=N
// Time zero of a stimulus is the rising edge that starts the first conversion after reset;
// before it vin holds its value at time zero. vin is set 1 ps before each falling edge to its
// value at that edge, the only instant that the model reads it (no sample-and-hold).
// Prints one line a conversion, from the first after reset (invalid ones included):
//   model_code <t_ns> <code> <valid> <vin_at_last_decision_v>
// t_ns: the rising edge at which the code appears (the start of cycle 11); the last decision
// is the falling edge of cycle 10. Then "model_done <n>". Bounded by the conversion count.
`timescale 1ns/1ps
module tb_model;
    localparam real TH = 20.833, TL = 20.834;      // 41.667 ns: 24 MHz
    logic clk = 1'b0, rst_n = 1'b0, lean;
    logic [4:0] trim_in;
    real vin = 0.0;
    logic [9:0] bot; logic rst_top, hold, valid, dout, sel; logic [7:0] code; logic [4:0] trim;
    real vdac;

    snorad_ctrl dut (.clk(clk), .rst_n(rst_n), .dout(dout), .lean(lean), .chan(2'd0),
                     .trim_in(trim_in), .bot(bot), .rst_top(rst_top), .hold(hold), .code(code),
                     .valid(valid), .trim(trim));
    snorad_afe_model afe (.vin(vin), .clk(clk), .rst(rst_top), .hold(hold), .d(bot), .trim(trim),
                          .fnand(1'b0), .fnor(1'b0), .dout(dout), .vdac(vdac), .sel(sel));
    assign trim_in = afe.trim_code[4:0];

    // ---- stimulus ----
    localparam int DC = 0, TRI = 1, SINE = 2, RAMP = 3;
    int    kind, nconv, ntotal, lean_arg;
    real   levels[$];
    real   vmin, vmax, period_ns, offset, amp, freq_hz, phase_deg, vstart, slope;
    real   t0 = -1.0;       // start of the first conversion
    int    nout = 0;        // codes printed so far

    function automatic real vin_at(input real t);
        real u, ts;
        ts = (t0 < 0.0 || t < t0) ? 0.0 : (t - t0) * 1e-9;
        case (kind)
            DC:   return levels[(nout / nconv < levels.size()) ? nout / nconv : levels.size() - 1];
            TRI:  begin
                      u = ts / (period_ns * 1e-9);
                      u = u - $floor(u);
                      return vmin + (vmax - vmin) * ((u < 0.5) ? 2.0 * u : 2.0 - 2.0 * u);
                  end
            SINE: return offset + amp * $sin(2.0 * 3.14159265358979 * freq_hz * ts
                                            + phase_deg * 3.14159265358979 / 180.0);
            default: return vstart + slope * ts;
        endcase
    endfunction

    function automatic real need_real(input string key);
        string fmt;
        real v;
        fmt = {key, "=%f"};
        if (!$value$plusargs(fmt, v)) $fatal(1, "tb_model: +%s= is missing", key);
        return v;
    endfunction

    function automatic bit blank(input byte c);      // tab, blank, LF, CR
        return c == 8'd9 || c == 8'd32 || c == 8'd10 || c == 8'd13;
    endfunction

    task automatic read_levels(input string fn);
        integer fd, n, a, b;
        string line;
        real v;
        fd = $fopen(fn, "r");
        if (fd == 0) $fatal(1, "tb_model: cannot read %s", fn);
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n == 0) break;
            // the line up to a '#', without the blanks around it: one number or nothing
            b = 0;
            while (b < line.len() && line[b] != "#") b++;
            a = 0;
            while (a < b && blank(line[a])) a++;
            while (b > a && blank(line[b - 1])) b--;
            if (a == b) continue;
            line = line.substr(a, b - 1);
            if (!afe.is_number(line) || $sscanf(line, "%f", v) != 1)
                $fatal(1, "tb_model: %s: garbled level line '%s'", fn, line);
            levels.push_back(v);
        end
        $fclose(fd);
        if (levels.size() == 0) $fatal(1, "tb_model: %s holds no level", fn);
    endtask

    string stim, lvfile;
    initial begin
        if (!$value$plusargs("lean=%d", lean_arg)) lean_arg = 1;
        lean = (lean_arg != 0);
        if (!$value$plusargs("nconv=%d", nconv) || nconv < 1) $fatal(1, "tb_model: +nconv=N is missing");
        if (!$value$plusargs("stim=%s", stim)) $fatal(1, "tb_model: +stim= is missing");
        // (an if chain: Icarus 13 miscompiles a case on a string)
        if (stim == "dc") begin
            kind = DC;
            if (!$value$plusargs("levels=%s", lvfile)) $fatal(1, "tb_model: +levels= is missing");
            read_levels(lvfile);
            ntotal = nconv * levels.size();
        end else if (stim == "tri") begin
            kind = TRI; vmin = need_real("vmin"); vmax = need_real("vmax");
            period_ns = need_real("period_ns"); ntotal = nconv;
            if (period_ns <= 0.0) $fatal(1, "tb_model: period_ns must be positive");
        end else if (stim == "sine") begin
            kind = SINE; offset = need_real("offset"); amp = need_real("amp");
            freq_hz = need_real("freq_hz"); phase_deg = need_real("phase_deg");
            ntotal = nconv;
        end else if (stim == "ramp") begin
            kind = RAMP; vstart = need_real("vstart"); slope = need_real("slope");
            ntotal = nconv;
        end else $fatal(1, "tb_model: unknown +stim=%s", stim);
        vin = vin_at(0.0);
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
    end

    // ---- clock; vin set just before each falling edge ----
    initial forever begin
        #(TL) clk = 1'b1;
        #(TH - 0.001) vin = vin_at($realtime + 0.001);
        #(0.001) clk = 1'b0;
    end

    // ---- conversions: cycle 0 is where hold is high (the controller's port) ----
    // One process at the falling edges (hold and code are stable there, moving only just
    // after rising edges): the cycle count, vin at cycle 10's edge (the last decision), and
    // the code at cycle 11's edge, printed with the time of the rising edge that put it out.
    int  cyc = -1;
    real vin_dec;
    int  ncycles = 0;
    // hold falls just after the rising edge that starts cycle 1, a period after cycle 0's
    always @(negedge hold) if (rst_n === 1'b1 && t0 < 0.0) t0 = $realtime - (TH + TL);
    always @(negedge clk) begin
        ncycles++;
        if (!rst_n) cyc = -1;
        else if (hold === 1'b1) cyc = 0;
        else if (cyc >= 0) cyc++;
        if (cyc == 10) vin_dec = vin;
        if (cyc == 11) begin
            $display("model_code %0.3f %0d %0d %0.6f", $realtime - TH, code, valid, vin_dec);
            nout++;
            if (nout >= ntotal) begin
                $display("model_done %0d", nout);
                $finish;
            end
        end
        if (ncycles > 12 * ntotal + 100) $fatal(1, "tb_model: %0d codes in %0d cycles", nout, ncycles);
    end
endmodule
