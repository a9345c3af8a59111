// Project test of rtl/snorad_ctrl.sv against an ideal comparator and DAC (Icarus).
// Prints one "check <name> ok|FAIL ..." line a check and "checks N failed M" at the end.
`timescale 1ns/1ps
module tb_ctrl;
    logic clk = 0, rst_n = 0, dout = 0, lean = 1;
    logic [1:0] chan = 0; logic [4:0] trim_in = 5'd16;
    logic [9:0] bot; logic rst_top, hold, valid; logic [7:0] code; logic [4:0] trim;
    snorad_ctrl dut(.*);
    real vin;            // input in DAC units (VDD/256)
    real slope = 0;      // units a clock cycle
    int nchk = 0, nfail = 0;
    always #20.8333 clk = ~clk;
    function automatic int units(input logic [9:0] b);
        int w[10] = '{1, 2, 2, 4, 8, 16, 16, 32, 64, 110};
        units = 0;
        for (int i = 0; i < 10; i++) if (b[i]) units += w[i];
    endfunction
    // the comparator decides in the low half: vin at the falling edge against the trial
    always @(negedge clk) begin
        #1 dout = (vin > units(bot));
        vin = vin + slope;
    end
    task automatic check(input string name, input bit ok, input string what);
        nchk++;
        if (!ok) nfail++;
        $display("check %s %s %s", name, ok ? "ok" : "FAIL", what);
    endtask
    // wait for the next code; return it with the input at its last decision
    task automatic next_code(output int c, output bit v, output real vlast);
        do @(posedge clk); while (dut.cyc != 4'd10);   // cycle 10 of the next code has begun
        vlast = vin;
        @(posedge clk); #1 c = code; v = valid;
    endtask
    int c; bit v; real vl;
    real lv[7] = '{0.3, 21.5, 76.8, 127.9, 128.1, 200.4, 254.7};
    initial begin
        vin = 76.8;
        #100 rst_n = 1;
        // valid low for the first two conversions after reset
        next_code(c, v, vl); check("reset_valid1_low", !v, "");
        next_code(c, v, vl); check("reset_valid2_low", !v, "");
        next_code(c, v, vl); check("reset_valid3_high", v, "");
        // DC: code = floor(vin) for an ideal comparator, at a few levels
        for (int i = 0; i < 7; i++) begin
            vin = lv[i];
            next_code(c, v, vl); next_code(c, v, vl);
            check("dc", c == $floor(lv[i]), $sformatf("vin %0.1f code %0d", lv[i], c));
        end
        // a falling ramp at 0.55 units a cycle, leaning: error within 1.25 + 0.5 of the input
        vin = 180; slope = -0.55;
        repeat (3) next_code(c, v, vl);
        for (int i = 0; i < 10; i++) begin
            next_code(c, v, vl);
            check("ramp_fall", v && (c - (vl - 0.5)) < 1.8 && (c - (vl - 0.5)) > -1.8,
                  $sformatf("code %0d input %0.2f", c, vl));
        end
        // channel change: history cleared, valid low for two conversions, then high
        slope = 0; vin = 50.2;
        repeat (3) next_code(c, v, vl);
        while (dut.cyc != 4'd5) @(posedge clk);
        chan = 2'd1;
        next_code(c, v, vl); check("chan_mid_conversion_invalid", !v, "");
        next_code(c, v, vl); check("chan_new1_low", !v, "");
        next_code(c, v, vl); check("chan_new2_low", !v, "");
        next_code(c, v, vl); check("chan_new3_high", v && c == 50, $sformatf("code %0d", c));
        $display("checks %0d failed %0d", nchk, nfail);
        $finish;
    end
endmodule
