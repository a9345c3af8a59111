// Project test of model/snorad_afe_model.sv alone, its pins driven directly (Icarus): the
// detector's latency near vsw, the force pins, the NAND3 latch held below vlo, hold, and each
// path's decision delay, the trim. tests/test_model.py runs it with the ideal parameters of
// model/model.py (no offset or noise; vsw 0.627 V, vlo 0.40 V) and det_late_mv 10,
// tdec_nand_ns 6.8, tdec_nor_ns 7.5.
// Prints "check <name> ok|FAIL ..." a check and "checks N failed M".
`timescale 1ns/1ps
module tb_afe_model;
    logic clk = 1'b1, rst = 1'b1, hold = 1'b1, fnand = 1'b0, fnor = 1'b0;
    logic [9:0] d = '0;
    logic [4:0] trim = 5'd16;
    real vin = 0.0, vdac;
    logic dout, sel;
    int nchk = 0, nfail = 0;
    snorad_afe_model afe (.vin(vin), .clk(clk), .rst(rst), .hold(hold), .d(d), .trim(trim),
                          .fnand(fnand), .fnor(fnor), .dout(dout), .vdac(vdac), .sel(sel));

    task automatic check(input string name, input bit ok, input string what);
        nchk++;
        if (!ok) nfail++;
        $display("check %s %s %s", name, ok ? "ok" : "FAIL", what);
    endtask
    // a pattern of u units (greedy over the weights), so vdac = 1.2 u / 256 (ideal array)
    function automatic logic [9:0] pat(input int u);
        int w[10] = '{110, 64, 32, 16, 16, 8, 4, 2, 2, 1};
        pat = '0;
        for (int k = 0; k < 10; k++) if (w[k] <= u) begin pat[9 - k] = 1'b1; u -= w[k]; end
    endfunction
    // one clock cycle with pattern p and input v: d moves at the rising edge, the latches
    // decide at the falling edge 20 ns later
    task automatic cycle(input int units_, input real v);
        #10 clk = 1'b1; d = pat(units_); vin = v;
        #20 clk = 1'b0;
        #0.001;
    endtask

    initial begin
        wait (afe.tab_ready);
        #10 clk = 1'b0; #10 clk = 1'b1;      // the top plate reset with every bottom at 0
        #5 rst = 1'b0; hold = 1'b0;
        // vdac of a pattern
        cycle(110, 0.0);
        check("vdac_110_units", vdac > 0.515624 && vdac < 0.515626, $sformatf("%f V", vdac));
        // detector: 140 units (0.65625 V, 29 mV above vsw) -> sel 1
        cycle(140, 0.7);
        check("det_far_above", sel === 1'b1, $sformatf("sel %b at %f V", sel, vdac));
        // 132 units (0.61875 V, 8.25 mV below vsw): a cycle late, then 0
        cycle(132, 0.7);
        check("det_late_down", sel === 1'b1, $sformatf("sel %b at %f V, the first edge", sel, vdac));
        cycle(132, 0.7);
        check("det_settled_down", sel === 1'b0, $sformatf("sel %b at %f V, the second edge", sel, vdac));
        // 135 units (0.6328 V, 5.8 mV above): late, then 1
        cycle(135, 0.7);
        check("det_late_up", sel === 1'b0, $sformatf("sel %b at %f V, the first edge", sel, vdac));
        cycle(135, 0.7);
        check("det_settled_up", sel === 1'b1, $sformatf("sel %b at %f V, the second edge", sel, vdac));
        // just outside the window: 131 units (12.9 mV below), then 136 (10.5 mV above)
        cycle(131, 0.7);
        check("det_outside_window_down", sel === 1'b0, $sformatf("sel %b at %f V", sel, vdac));
        cycle(136, 0.7);
        check("det_outside_window_up", sel === 1'b1, $sformatf("sel %b at %f V", sel, vdac));
        // a step far across vsw (to 100 units, 0.469 V) is not late
        cycle(100, 0.7);
        check("det_far_below", sel === 1'b0, $sformatf("sel %b at %f V", sel, vdac));
        // force pins: fnor forces 0 at 0.9 V; fnand forces 1 above vlo, not below it
        fnor = 1'b1; cycle(192, 0.0);
        check("fnor_forces_0", sel === 1'b0, $sformatf("sel %b at %f V", sel, vdac));
        fnor = 1'b0; fnand = 1'b1; cycle(96, 0.0);              // 0.45 V
        check("fnand_forces_1_above_vlo", sel === 1'b1, $sformatf("sel %b at %f V", sel, vdac));
        cycle(75, 0.0);                                          // 0.3516 V
        check("fnand_not_below_vlo", sel === 1'b0, $sformatf("sel %b at %f V", sel, vdac));
        fnand = 1'b0;
        // NAND3 decision delay: 0.9 V trial, vin 2 mV above: dnand 1, 6.8 ns after the edge
        cycle(192, 0.0);
        cycle(192, 0.902);
        #6.698 check("nand_before_tdec", dout === 1'b0, $sformatf("dout %b at 6.7 ns", dout));
        #0.2   check("nand_after_tdec", dout === 1'b1, $sformatf("dout %b at 6.9 ns", dout));
        // below vlo the NAND3 latch keeps its last decision (1) whatever vin does
        cycle(64, 0.0);                                          // 0.3 V, vin far below
        #8 check("nand_held_below_vlo", afe.dnand === 1'b1, $sformatf("dnand %b", afe.dnand));
        check("nor_decides_below_vlo", afe.dnor === 1'b0 && dout === 1'b0,
              $sformatf("dnor %b dout %b", afe.dnor, dout));
        // NOR3 decision delay: 0.3 V trial, vin 2 mV above, 7.5 ns
        cycle(64, 0.302);
        #7.398 check("nor_before_tdec", dout === 1'b0, $sformatf("dout %b at 7.4 ns", dout));
        #0.2   check("nor_after_tdec", dout === 1'b1, $sformatf("dout %b at 7.6 ns", dout));
        // hold = 1: no latch decides
        hold = 1'b1;
        cycle(64, 0.0);
        #8 check("hold_no_decision", afe.dnor === 1'b1 && dout === 1'b1, $sformatf("dnor %b", afe.dnor));
        hold = 1'b0;
        cycle(64, 0.0);
        #8 check("decides_after_hold", afe.dnor === 1'b0, $sformatf("dnor %b", afe.dnor));
        // trim: code 31 with 0.73 mV a code moves the NOR3 threshold by 15 x 0.73 = 10.95 mV
        trim = 5'd31;
        cycle(64, 0.3 + 0.0105);
        #8 check("trim_below_step", afe.dnor === 1'b0, $sformatf("dnor %b at 10.5 mV", afe.dnor));
        cycle(64, 0.3 + 0.0114);
        #8 check("trim_above_step", afe.dnor === 1'b1, $sformatf("dnor %b at 11.4 mV", afe.dnor));
        $display("checks %0d failed %0d", nchk, nfail);
        $finish;
    end
endmodule
