// reset_tb: reset test of rtl/snorad_ctrl.sv in Icarus, with the real-number model in the loop.
// Plusargs: +params=FILE (the model's), +start=edge|level.
// Every input and state starts unknown (x), as far as Icarus allows: clk, rst_n, lean, chan,
// trim_in undriven, the controller's registers with no initial value, and the model's latches,
// detector flop and top-plate charge unknown (so dout is x until the first decision).
//   edge   rst_n goes from x to 0 at 3 ns (a negedge to Icarus): the asynchronous reset acts at
//          once; the window opens 1 ps later.
//   level  rst_n is 0 from time 0 with no edge (a variable's initial value): the reset acts
//          only at clock edges, the rising edge for the registers and the falling one (x to 0
//          counts) for rst_top's half-cycle flop; the window opens 1 ps after the first rising
//          edge.
// lean, chan and trim_in are driven (1, 0, 16) when rst_n is first driven low: trim is their
// pass-through, not reset. The clock runs from 5 ns. Two cycles after the window opens, dout
// is forced to x for the cycle before rst_n rises (released in a low half); five conversions
// run; rst_n falls again in the middle of a conversion, dout is forced to x for the cycle
// before it rises (released in a high half), and three more conversions run.
// Every output bit of snorad_ctrl (bot[9:0], rst_top, hold, code[7:0], valid, trim[4:0]) is
// sampled 1 ps after each clock edge and at every change in the window; x_outputs counts the
// bits ever seen x or z. A window with too few samples or conversions is a $fatal.
`timescale 1ns/1ps
module reset_tb;
    localparam real TH = 20.833, TL = 20.834;
    logic clk, rst_n, lean;
    logic [1:0] chan;
    logic [4:0] trim_in;
    real  vin = 0.55;
    logic dout_m, dout_c, force_x = 1'b0, sel;
    real  vdac;
    logic [9:0] bot; logic rst_top, hold, valid; logic [7:0] code; logic [4:0] trim;

    assign dout_c = force_x ? 1'bx : dout_m;
    snorad_ctrl dut (.clk(clk), .rst_n(rst_n), .dout(dout_c), .lean(lean), .chan(chan),
                     .trim_in(trim_in), .bot(bot), .rst_top(rst_top), .hold(hold), .code(code),
                     .valid(valid), .trim(trim));
    snorad_afe_model afe (.vin(vin), .clk(clk), .rst(rst_top), .hold(hold), .d(bot), .trim(trim),
                          .fnand(1'b0), .fnor(1'b0), .dout(dout_m), .vdac(vdac), .sel(sel));

    wire [25:0] outs = {bot, rst_top, hold, code, valid, trim};
    logic [25:0] xmask = '0;
    bit   window = 0;
    int   nsample = 0, nconv = 0;

    task automatic sample();
        if (!window) return;
        nsample++;
        for (int i = 0; i < 26; i++)
            if (outs[i] === 1'bx || outs[i] === 1'bz) begin
                if (!xmask[i])
                    $display("x_output bit %0d of {bot,rst_top,hold,code,valid,trim} = %b at %0.3f ns",
                             i, outs[i], $realtime);
                xmask[i] = 1'b1;
            end
    endtask
    always @(outs) sample();
    always @(posedge clk) begin #0.001 sample(); end
    always @(negedge clk) begin #0.001 sample(); end
    always @(negedge hold) if (window && rst_n === 1'b1) nconv++;     // cycle 1 of a conversion

    // the clock: x until 5 ns, then 24 MHz
    initial begin
        #5 clk = 1'b0;
        forever begin
            #(TL) clk = 1'b1;
            #(TH) clk = 1'b0;
        end
    end

    string start;
    int nx;
    initial begin
        if (!$value$plusargs("start=%s", start)) start = "edge";
        if (start == "level") begin
            rst_n = 1'b0;                           // at time 0, no event
            lean = 1'b1; chan = 2'd0; trim_in = 5'd16;
            @(posedge clk); #0.001 window = 1;
            sample();
        end else if (start == "edge") begin
            #3 rst_n = 1'b0;
            lean = 1'b1; chan = 2'd0; trim_in = 5'd16;
            #0.001 window = 1;
            sample();
        end else $fatal(1, "reset_tb: unknown +start=%s", start);
        // two cycles in reset, then dout x for the cycle before the release (in a low half)
        repeat (2) @(posedge clk);
        @(negedge clk); force_x = 1'b1;
        @(negedge clk); #1 force_x = 1'b0; rst_n = 1'b1;
        repeat (12 * 5 + 1) @(posedge clk);
        if (nconv < 5) $fatal(1, "reset_tb: %0d conversions after the first release", nconv);
        // again in the middle of a conversion (about cycle 5), released in a high half
        while (!(hold === 1'b1)) @(posedge clk);
        repeat (5) @(posedge clk);
        #5 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        force_x = 1'b1;
        @(posedge clk); #1 force_x = 1'b0; rst_n = 1'b1;
        nconv = 0;
        repeat (12 * 3 + 1) @(posedge clk);
        if (nconv < 3) $fatal(1, "reset_tb: %0d conversions after the second release", nconv);
        if (nsample < 200) $fatal(1, "reset_tb: %0d samples in the window", nsample);
        nx = 0;
        for (int i = 0; i < 26; i++) if (xmask[i]) nx++;
        $display("# start %s: %0d samples, last code %0d valid %b", start, nsample, code, valid);
        $display("x_outputs = %0d", nx);
        $finish;
    end
endmodule
