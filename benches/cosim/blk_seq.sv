// blk_seq: the bench sequencer of the usertrim bench. Not part of the IP.
// Runs in ngspice through d_cosim beside the transistor blocks; one clock cycle per probe.
// Drives: vin as a 14-bit code (vin = VDD * vcode / 16384, a bench source through 5 kOhm),
// the DAC's bottom pattern and top reset, the trim and the force pins. Reads: dout, sel.
// It contains the controller RTL too: in "conversion" steps the controller (lean = 0) drives
// the DAC, as a user's trim search through the pins would (force pins, vin, code only).
// Vectors (d_cosim maps the first node of a list to the most significant bit):
//   in  = {hold[4:0], sel, dout, clk}                                   8 bits
//   out = {fnand, fnor, trim[4:0], rst, bot[9:0], vcode[13:0]}          32 bits
// (ngspice's ivlng bridge hangs with an output vector wider than 32 bits.)
// The program comes in plusargs (see run_* below); every result is printed as one line
// "seq <what> <values...>" and the cycle on which it was taken.
`timescale 1ns/1ps
module blk_seq (
    input  logic [7:0]  in,
    output logic [31:0] out
);
    logic clk, dout, sel; logic [4:0] hold;
    assign clk = in[0]; assign dout = in[1]; assign sel = in[2]; assign hold = in[7:3];
    logic [13:0] vcode; logic [9:0] bot_b; logic rst_b; logic [4:0] trim; logic fnand, fnor;

    // controller, used by the conversion steps
    logic c_rstn; logic [9:0] c_bot; logic c_rst; logic [7:0] c_code; logic c_valid;
    logic [4:0] c_trim; logic use_ctrl;
    snorad_ctrl u_ctrl (.clk(clk), .rst_n(c_rstn), .dout(dout), .lean(1'b0), .chan(2'b00),
                        .trim_in(trim), .bot(c_bot), .rst_top(c_rst), .code(c_code),
                        .valid(c_valid), .trim(c_trim));
    assign out = {fnand, fnor, c_trim, use_ctrl ? c_rst : rst_b,
                  use_ctrl ? c_bot : bot_b, vcode};

    // The benches start without an operating point (uic): the clock buffer's output can
    // glitch high in the first picoseconds. Edges before 1 ns are not counted or used.
    int unsigned ncyc = 0;
    always @(posedge clk) if ($time >= 1) ncyc <= ncyc + 1;

    // ---- steps, each on rising edges -------------------------------------------------------
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // the expected trip of DAC level t as a vin code: t * 2^14 / (256 (1 + p)), p in ppm
    function automatic int centre_of(input int t, input int gain_ppm);
        return (t * 64 * 64'd1000000) / (1000000 + gain_ppm);
    endfunction

    // one whole conversion by the controller at vcode; returns its code. vin is set in the
    // output cycle (11) of the conversion before, so the converted one sees it from its reset
    // on; the first call waits for that cycle.
    task automatic convert(input int v, output int c);
        if (u_ctrl.cyc != 4'd11) wait (u_ctrl.cyc == 4'd11);
        #0.05 vcode = v[13:0];
        wait (u_ctrl.cyc == 4'd10);
        @(posedge clk); #0.1 c = c_code;
    endtask

    // the code transition c-1 -> c of the forced path, by bisection over vin (conversions)
    task automatic code_trip(input int c, input int lo0, input int hi0, input int nprobe,
                             output int x);
        int lo, hi, mid, got;
        lo = lo0; hi = hi0;
        for (int i = 0; i < nprobe; i++) begin
            mid = (lo + hi) / 2;
            convert(mid, got);
            if (got >= c) hi = mid; else lo = mid;
        end
        x = hi;
    endtask

    // ---- programs ---------------------------------------------------------------------------
    int prog_sel;
    initial begin
        vcode = '0; bot_b = '0; rst_b = 1'b1; trim = 5'd16; fnand = 0; fnor = 0;
        use_ctrl = 0; c_rstn = 0;
        #1;
        if ($test$plusargs("usertrim")) prog_sel = 3;
        else prog_sel = 0;
        cycles(2);
        case (prog_sel)
            3: run_usertrim();
            default: $display("seq error no program");
        endcase
        $display("seq done %0d", ncyc);
    end

    // usertrim: the user's trim procedure through the pins alone (review C1): force pins,
    // vin and the code. The controller converts (lean = 0). With fnand = 1 the input at which
    // the code steps from c - 1 to c (+c, near V_SW) is found by bisection over whole
    // conversions (+nprobe, +-win vin codes about c's expected input); then with fnor = 1, vin
    // at that input plus +hs codes (half a nominal trim step), one conversion a trim bit, MSB
    // first: a bit stays set while the code reaches c (the NOR3 path's step lies below vin);
    // then the NOR3 path's step at the code found, by bisection (+rprobe, +-rwin).
    // Lines: "seq utrip nand c x cyc", "seq ufound code", "seq utrip nor c x cyc".
    task automatic run_usertrim();
        int c, np, win, rnp, rwin, hs, gain_ppm, centre, x, xr, got, held;
        void'($value$plusargs("c=%d", c));
        void'($value$plusargs("nprobe=%d", np));
        void'($value$plusargs("win=%d", win));
        void'($value$plusargs("rprobe=%d", rnp));
        void'($value$plusargs("rwin=%d", rwin));
        void'($value$plusargs("hs=%d", hs));
        void'($value$plusargs("gain_ppm=%d", gain_ppm));
        centre = centre_of(c, gain_ppm);
        trim = 5'd16; fnand = 1; fnor = 0;
        #0.05 vcode = centre[13:0];
        use_ctrl = 1; c_rstn = 1;
        convert(centre, got); convert(centre, got);      // two conversions: valid, settled
        code_trip(c, centre - win, centre + win, np, x);
        $display("seq utrip nand %0d %0d %0d", c, x, ncyc);
        fnand = 0; fnor = 1; held = 0;
        for (int b = 4; b >= 0; b--) begin
            trim = held | (1 << b);
            convert(x + hs, got);
            if (got >= c) held = held | (1 << b);
        end
        trim = held[4:0];
        $display("seq ufound %0d", held);
        code_trip(c, x - rwin, x + rwin, rnp, xr);
        $display("seq utrip nor %0d %0d %0d", c, xr, ncyc);
        fnand = 0; fnor = 0; trim = 5'd16;
    endtask
endmodule
