// snorad_ctrl: the SAR sequencer of SNORAD (synthesisable SystemVerilog).
//
// Twelve clock cycles a conversion (24 MHz -> 2 MS/s):
//   cycle 0      top-plate reset: every bottom plate at VSSA, rst_top high from the rising
//                edge to mid-cycle (falls half a cycle before the first trial); hold high
//                for the whole cycle, so that the comparators' clock stays high and no latch
//                evaluates (and kicks the top plate through XRk) while the top plate is
//                reset (review F2);
//   cycles 1-10  one decision each: at the rising edge the previous decision is taken from
//                dout and the next trial is applied; the comparators evaluate in the low half;
//   cycle 11     the tenth decision is taken and the code is put out with valid.
// Weights of the ten decisions (step 1 first, on bot[9]): 110 64 32 16 16 8 4 2 2 1.
// Trial of step k: T_k = P_k + w_k + u_k, P_k the decided weights, u_k helper units made
// of still-undecided capacitors (greedy over the later weights), so every trial is an
// integer pattern of the ten weights. Redundancy r_k = R_k - w_k + 1 = 36 18 18 18 2 2 2 2 0 0.
// Lean policy (lean = 1): judged from the last two codes of the same channel, rising
// u_k = 0, falling u_k = r_k, flat u_k = r_k/2; lean = 0, or fewer than two codes of
// history, gives the centred trial u_k = r_k/2. valid is low for a conversion that had fewer
// than two codes of history: the first two after reset and the first two after chan changes
// (a new channel's input has nothing to do with the old channel's history).
// Port levels: bot[k] = 1 puts bottom plate k at VDDA; dout = 1 when vin > vdac.
// trim passes through to the NOR3 path's static trim pins.
`timescale 1ns/1ps
module snorad_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       dout,      // comparator decision, stable from ~10 ns after the falling edge
    input  logic       lean,      // static: 1 leans toward the input's motion, 0 centres
    input  logic [1:0] chan,      // input channel now converted; a change clears the history
    input  logic [4:0] trim_in,
    output logic [9:0] bot,       // registered bottom-plate pattern
    output logic       rst_top,   // top-plate reset, glitch-free
    output logic       hold,      // comparators held in reset: high through cycle 0 and reset;
                                  // changes only just after a rising edge, so clk | hold is
                                  // glitch-free (snorad_afe ORs it into the comparators' clock)
    output logic [7:0] code,
    output logic       valid,
    output logic [4:0] trim
);
    localparam int NSTEP = 10;
    // weight of step k (k = 1..10); step k drives bot[NSTEP-k]
    function automatic int unsigned w(input int k);
        case (k)
            1: w = 110; 2: w = 64; 3: w = 32; 4: w = 16; 5: w = 16;
            6: w = 8;   7: w = 4;  8: w = 2;  9: w = 2;  10: w = 1;
            default: w = 0;
        endcase
    endfunction
    // redundancy r_k = (sum of the weights after k) - w_k + 1
    function automatic int unsigned r(input int k);
        int unsigned rest;
        rest = 0;
        for (int j = 1; j <= NSTEP; j++) if (j > k) rest += w(j);
        r = rest + 1 - w(k);
    endfunction
    // helper units u made of the capacitors after step k, largest first
    function automatic logic [9:0] helper(input int k, input int unsigned u);
        int unsigned left;
        helper = '0;
        left = u;
        for (int j = 1; j <= NSTEP; j++)
            if (j > k && w(j) <= left) begin
                helper[NSTEP-j] = 1'b1;
                left -= w(j);
            end
    endfunction

    assign trim = trim_in;

    logic [3:0] cyc;          // 0..11
    logic [9:0] dec;          // decided bits, bot order (bit 9 = step 1)
    logic [7:0] hist1, hist2; // last two codes of this channel
    logic [1:0] nhist;        // codes of history, saturating at 2
    logic [1:0] chan_q;
    logic       lean_now;     // history allows leaning in this conversion
    logic       rp, rn;       // rst_top: set at the rising edge of cycle 0, cleared at mid-cycle

    // step decided by the dout sampled at this rising edge: step cyc (cycles 1..10)
    logic [9:0] dec_next;
    always_comb begin
        dec_next = dec;
        if (cyc >= 4'd1 && cyc <= 4'd10) dec_next[NSTEP - cyc] = dout;
    end

    // code: the sum of decided weights
    function automatic logic [7:0] sum_code(input logic [9:0] d);
        int unsigned s;
        s = 0;
        for (int k = 1; k <= NSTEP; k++) if (d[NSTEP-k]) s += w(k);
        sum_code = s[7:0];
    endfunction

    // trial pattern of step k given the decisions so far
    function automatic logic [9:0] trial(input int k, input logic [9:0] d, input logic lean_on,
                                         input logic [7:0] h1, input logic [7:0] h2);
        int unsigned u;
        logic [9:0] p;
        if (!lean_on || h1 == h2) u = r(k) / 2;  // centred
        else if (h1 > h2)         u = 0;         // rising: all redundancy above the trial
        else                      u = r(k);      // falling
        p = '0;
        for (int j = 1; j <= NSTEP; j++) if (j < k) p[NSTEP-j] = d[NSTEP-j];
        p[NSTEP-k] = 1'b1;
        trial = p | helper(k, u);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cyc      <= 4'd11;   // the first rising edge starts cycle 0
            dec      <= '0;
            bot      <= '0;
            code     <= '0;
            valid    <= 1'b0;
            hist1    <= '0;
            hist2    <= '0;
            nhist    <= '0;
            chan_q   <= '0;
            lean_now <= 1'b0;
            rp       <= 1'b1;    // top plate held at VSSA while in reset
        end else begin
            cyc <= (cyc == 4'd11) ? 4'd0 : cyc + 4'd1;
            dec <= dec_next;
            rp  <= (cyc == 4'd11);
            case (cyc)
                4'd11: begin     // -> cycle 0: reset the DAC, start a conversion
                    bot <= '0;
                    dec <= '0;
                    chan_q <= chan;
                    if (chan != chan_q) begin
                        nhist    <= '0;
                        lean_now <= 1'b0;
                    end else begin
                        lean_now <= lean && (nhist == 2'd2);
                    end
                end
                4'd10: begin     // -> cycle 11: tenth decision taken, put out the code
                    bot   <= '0;
                    code  <= sum_code(dec_next);
                    valid <= (nhist == 2'd2) && (chan == chan_q);
                    hist2 <= hist1;
                    hist1 <= sum_code(dec_next);
                    if (nhist != 2'd2) nhist <= nhist + 2'd1;
                end
                default: begin   // -> cycle cyc+1 = step k: apply its trial
                    bot <= trial(cyc + 1, dec_next, lean_now, hist1, hist2);
                end
            endcase
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rn <= 1'b0;
        else        rn <= rp;
    end
    assign rst_top = rp & ~rn;
    assign hold    = rp;
endmodule
