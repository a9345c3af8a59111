// ctrl_cosim: snorad_ctrl as one d_cosim instance in the transistor benches.
// One input vector and one output vector, so the port order is the same in every simulator.
// d_cosim (ivlng) maps the FIRST node of each list to the vector's MOST significant bit, so a
// deck lists them in this order:
//   in  [t4 t3 t2 t1 t0 ch1 ch0 lean dout rstn clk]
//   out [tr4 tr3 tr2 tr1 tr0 valid c7 c6 c5 c4 c3 c2 c1 c0 hold rst_top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0]
`timescale 1ns/1ps
module ctrl_cosim (
    input  logic [10:0] in,
    output logic [25:0] out
);
    logic [9:0] bot; logic rst_top, hold; logic [7:0] code; logic valid; logic [4:0] trim;
    snorad_ctrl u_ctrl (
        .clk(in[0]), .rst_n(in[1]), .dout(in[2]), .lean(in[3]), .chan(in[5:4]),
        .trim_in(in[10:6]),
        .bot(bot), .rst_top(rst_top), .hold(hold), .code(code), .valid(valid), .trim(trim));
    assign out = {trim, valid, code, hold, rst_top, bot};
    // each conversion's result, for the benches: "snorad_code <time ns> <code> <valid>"
    always @(posedge in[0]) if (u_ctrl.cyc == 4'd10)
        #1 $display("snorad_code %0.3f %0d %0d", $realtime, code, valid);
endmodule
