// snorad_afe_model: real-number model of snorad_afe (comparator core, capacitor DAC, drivers).
// Ports: vin clk rst hold d[9:0] trim[4:0] fnand fnor dout; observation: vdac sel
//   vin    real, the input voltage at the latches (a real port: Icarus 13 and Verilator 5)
//   clk    both latches evaluate at its falling edge; rst = the controller's rst_top
//   hold   the comparators held in reset (no latch evaluates while it is 1)
//   d      bottom-plate pattern, d[9] the 110-unit capacitor; d[k] = 1 puts plate k at VDDA
//   trim   NOR3-path static offset trim, offset binary (16 = no correction)
//   fnand, fnor  force pins of the range detector (0 in use)
//   dout   1 when vin > vdac, the selected path's held decision
//
// Equations (every figure from the parameter file named by +params=FILE, read at time 0):
//   DAC       Ctot = sum_k c_k + c_dummy + c_par
//             while rst = 1 the top plate is at 0 V and d_ref = d (all 0 in use);
//             vdac_lin = vdda * sum_k (d_k - d_ref_k) c_k / Ctot
//             vdac     = vdac_lin + nl(vdac_lin)      (nl: pwl table of (vlin, error V), else 0)
//             vdac follows d at once (at the rising edge that moves d): settling is not modelled.
//   detector  at every falling edge: det = (vdac > vsw), except that if vdac moved since the
//             previous falling edge and now lies within det_late_mv of vsw, det keeps its value
//             (the detector is a cycle late there, review F1); sel = 0 if fnor = 1, else
//             sel = 1 if fnand = 1 and vdac > vlo, else sel = det.
//   NAND3     at a falling edge with hold = 0 and vdac > vlo:
//             dnand = (vin > vdac + os_nand(vdac) + n); below vlo the latch is held in reset and
//             its SR latch keeps its last decision.
//   NOR3      at a falling edge with hold = 0:
//             dnor = (vin > vdac + os_nor(vdac) + (trim - 16) * trim_step + n)
//             os_path(cm): pwl through the path's (cm_v, os_mv) pairs, flat outside them.
//   noise     n: gaussian, sigma noise_nand_mv on the NAND3 path and noise_nor_mv on the NOR3
//             path, a new draw at each decision of that path; one sequence for both paths
//             ($dist_normal on the file's seed, in steps of 1e-6 sigma; at an edge the NAND3
//             path draws first); a path whose sigma is 0 draws nothing.
//   dout      = sel ? dnand : dnor; a path's new decision shows tdec_<path>_ns after the falling
//             edge (later than the next rising edge: the controller takes the old one).
//   vin       read at the falling-edge instant (no sample-and-hold).
//   With hold = 1 neither latch evaluates (both SR latches hold).
// Unknowns: the SR latches and the detector flop power up unknown (x); the top plate's charge
// is unknown until rst has been 1 with d known; an x on hold, trim, d, fnand or fnor makes
// what it reaches x. Verilator is two-state: there every x is 0 (build/model is made with
// --x-assign 0 --x-initial 0), so the latches and the detector power up at 0 and no pin is
// ever unknown. tb_model's conversions read neither: the detector decides at every falling
// edge from reset on, and a latch decides at each trial's falling edge before the controller
// takes that decision.
// The parameter file: one "name value [value ...]" a line, '#' comments; an unreadable file,
// an unknown, repeated or missing name, a garbled number (anything but [+-]digits[.digits]
// [e[+-]digits]) or a wrong count of values is a $fatal.
`timescale 1ns/1ps
module snorad_afe_model (
    input  real        vin,
    input  logic       clk,
    input  logic       rst,
    input  logic       hold,
    input  logic [9:0] d,
    input  logic [4:0] trim,
    input  logic       fnand,
    input  logic       fnor,
    output logic       dout,
    output real        vdac,
    output logic       sel
);
    // ---- parameters (from the file) ----
    localparam int NTAB = 64;           // most pairs in a table
    localparam int T_NL = 0, T_OSN = 1, T_OSR = 2;
    real p_vdda, p_cpar, p_vsw, p_vlo, p_late_mv, p_tstep_mv, p_tdn, p_tdr;
    real p_noise_nand_mv, p_noise_nor_mv;
    real p_c[0:10];                     // c9 .. c0, dummy (fF)
    real tab_x[0:2][0:NTAB-1];          // nl: vlin (V); os_*: cm (V)
    real tab_y[0:2][0:NTAB-1];          // nl: error (V); os_*: offset (mV)
    int  tab_n[0:2];
    int  trim_code;                     // for the bench top's trim_in
    integer seed;
    bit  loaded = 0;
    real ctot;                          // sum of every capacitor and c_par (fF)
    real lsb_v;                         // vdda * (mean unit) / Ctot: one code of an ideal-ratio array

    // ---- parameter file ----
    localparam int NNAME = 16;
    string NAMES[NNAME] = '{"vdda_v", "c_ff", "cpar_ff", "vsw_v", "vlo_v", "det_late_mv",
                            "os_nand", "os_nor", "trim_step_mv", "trim_code", "noise_nand_mv",
                            "noise_nor_mv", "tdec_nand_ns", "tdec_nor_ns", "seed",
                            "nl"};   // nl may be absent
    bit    seen[NNAME];
    string fname, line, tok, name;
    string toks[$];
    real   vals[$];
    real   rv;
    byte   ch;
    integer fd, nread, lineno, ncut, id;

    task automatic need(input int n);
        if (vals.size() != n)
            $fatal(1, "snorad_afe_model: %s line %0d: %s takes %0d value(s), not %0d",
                   fname, lineno, name, n, vals.size());
    endtask

    task automatic take_table(input int t, input int minp, input int maxp);
        if (vals.size() % 2 != 0 || vals.size() / 2 < minp || vals.size() / 2 > maxp)
            $fatal(1, "snorad_afe_model: %s line %0d: %s takes %0d to %0d pairs, not %0d values",
                   fname, lineno, name, minp, maxp, vals.size());
        tab_n[t] = vals.size() / 2;
        for (int i = 0; i < tab_n[t]; i++) begin
            tab_x[t][i] = vals[2 * i];
            tab_y[t][i] = vals[2 * i + 1];
            if (i > 0 && !(tab_x[t][i] > tab_x[t][i - 1]))
                $fatal(1, "snorad_afe_model: %s line %0d: %s: the first of each pair must rise",
                       fname, lineno, name);
        end
    endtask

    task automatic take_int(output int v);
        need(1);
        if (vals[0] != $floor(vals[0]))
            $fatal(1, "snorad_afe_model: %s line %0d: %s must be an integer", fname, lineno, name);
        v = $rtoi(vals[0]);
    endtask

    task automatic take_real(output real v, input int sign);   // sign 1: > 0, 0: >= 0, -1: any
        need(1);
        v = vals[0];
        if ((sign == 1 && !(v > 0.0)) || (sign == 0 && v < 0.0))
            $fatal(1, "snorad_afe_model: %s line %0d: %s = %g is out of range", fname, lineno, name, v);
    endtask

    // a plain decimal number: [+-]digits[.digits][(e|E)[+-]digits], a digit before the exponent
    // ($sscanf's %f alone takes "1.2.3" as 1.2 in Verilator)
    function automatic bit is_number(input string s);
        int i, nd;
        i = 0;
        nd = 0;
        if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
        while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
        if (i < s.len() && s[i] == ".") begin
            i++;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
        end
        if (nd == 0) return 0;
        if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
            nd = 0;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
            if (nd == 0) return 0;
        end
        return i == s.len();
    endfunction

    initial begin
        tab_n[T_NL] = 0; tab_n[T_OSN] = 0; tab_n[T_OSR] = 0;
        for (int i = 0; i < NNAME; i++) seen[i] = 0;
        if (!$value$plusargs("params=%s", fname))
            $fatal(1, "snorad_afe_model: no +params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "snorad_afe_model: cannot read %s", fname);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            nread = $fgets(line, fd);
            if (nread == 0) break;
            lineno++;
            // split at white space, up to a '#'
            ncut = 0;
            while (ncut < line.len() && line[ncut] != "#") ncut++;
            toks.delete();
            tok = "";
            for (int i = 0; i < ncut; i++) begin
                ch = line[i];
                if (ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13) begin   // blank, tab, LF, CR
                    if (tok.len() > 0) toks.push_back(tok);
                    tok = "";
                end else tok = {tok, string'(ch)};
            end
            if (tok.len() > 0) toks.push_back(tok);
            if (toks.size() == 0) continue;
            name = toks[0];
            vals.delete();
            for (int i = 1; i < toks.size(); i++) begin
                if (!is_number(toks[i]) || $sscanf(toks[i], "%f", rv) != 1
                    || rv > 1e30 || rv < -1e30)
                    $fatal(1, "snorad_afe_model: %s line %0d: %s: '%s' is not a number",
                           fname, lineno, name, toks[i]);
                vals.push_back(rv);
            end
            id = -1;
            for (int i = 0; i < NNAME; i++) if (NAMES[i] == name) id = i;
            if (id < 0)
                $fatal(1, "snorad_afe_model: %s line %0d: unknown name '%s'", fname, lineno, name);
            if (seen[id])
                $fatal(1, "snorad_afe_model: %s line %0d: %s given twice", fname, lineno, name);
            seen[id] = 1;
            case (id)
                0:  take_real(p_vdda, 1);
                1:  begin
                        need(11);
                        for (int i = 0; i < 11; i++) begin
                            p_c[i] = vals[i];
                            if (!(p_c[i] > 0.0))
                                $fatal(1, "snorad_afe_model: %s line %0d: c_ff must be positive",
                                       fname, lineno);
                        end
                    end
                2:  take_real(p_cpar, 0);
                3:  take_real(p_vsw, -1);
                4:  take_real(p_vlo, -1);
                5:  take_real(p_late_mv, 0);
                6:  take_table(T_OSN, 1, 5);
                7:  take_table(T_OSR, 1, 5);
                8:  take_real(p_tstep_mv, -1);
                9:  begin
                        take_int(trim_code);
                        if (trim_code < 0 || trim_code > 31)
                            $fatal(1, "snorad_afe_model: %s: trim_code %0d is not 0 to 31",
                                   fname, trim_code);
                    end
                10: take_real(p_noise_nand_mv, 0);
                11: take_real(p_noise_nor_mv, 0);
                12: take_real(p_tdn, 0);
                13: take_real(p_tdr, 0);
                14: take_int(seed);
                default: take_table(T_NL, 1, NTAB);
            endcase
        end
        $fclose(fd);
        for (int i = 0; i < NNAME - 1; i++)
            if (!seen[i]) $fatal(1, "snorad_afe_model: %s: %s is missing", fname, NAMES[i]);
        if (!(p_vlo < p_vsw))
            $fatal(1, "snorad_afe_model: %s: vlo_v must lie below vsw_v", fname);
        ctot = p_cpar;
        for (int i = 0; i < 11; i++) ctot += p_c[i];
        lsb_v = p_vdda * (ctot - p_cpar) / 256.0 / ctot;
        loaded = 1;
    end

    // piecewise linear through table t, flat outside it; 0 for an empty table
    function automatic real pwl(input int t, input real x);
        int n;
        n = tab_n[t];
        if (n == 0) return 0.0;
        if (x <= tab_x[t][0]) return tab_y[t][0];
        if (x >= tab_x[t][n - 1]) return tab_y[t][n - 1];
        for (int i = 0; i < n - 1; i++)
            if (x < tab_x[t][i + 1])
                return tab_y[t][i] + (tab_y[t][i + 1] - tab_y[t][i]) * (x - tab_x[t][i])
                                     / (tab_x[t][i + 1] - tab_x[t][i]);
        return tab_y[t][n - 1];
    endfunction

    // ---- DAC: charge on the bottom plates, top plate reset to 0 V while rst = 1 ----
    // qtab[p] = sum_k p_k c_k (fF) for every pattern p (d[9] = c9), made once at load: a loop
    // over the ten bits at each change of d cost a third of the model's run time in Icarus
    real qtab[0:1023];
    bit  tab_ready = 0;
    initial begin
        wait (loaded);
        for (int p = 0; p < 1024; p++) begin
            qtab[p] = 0.0;
            for (int k = 0; k < 10; k++) if (p[9 - k]) qtab[p] += p_c[k];
        end
        tab_ready = 1;
    end

    real qref = 0.0;        // sum d_ref c at the last reset
    real vdac_lin;
    bit  top_known = 0;     // the top plate's charge is known
    bit  vdac_known = 0;
    initial vdac = 0.0;
    always @(d, rst, tab_ready) if (tab_ready) begin
        if (rst === 1'b1) begin
            top_known = !$isunknown(d);
            if (top_known) qref = qtab[d];
            vdac = 0.0;
            vdac_known = top_known;
        end else if (rst === 1'b0) begin
            vdac_known = top_known && !$isunknown(d);
            if (vdac_known) begin
                vdac_lin = p_vdda * (qtab[d] - qref) / ctot;
                vdac = vdac_lin + pwl(T_NL, vdac_lin);
            end
        end else begin
            top_known = 0;
            vdac_known = 0;
        end
    end

    // ---- falling edge: range detector, then both latches ----
    logic det = 1'bx;       // the detector's flop, before the force pins
    logic dnand = 1'bx;     // each path's SR latch
    logic dnor = 1'bx;
    real  vdac_last = 0.0;  // vdac at the previous falling edge
    real  thr;
    int   itrim;
    int   n_late = 0;       // falling edges at which the detector was late (observation)
    initial sel = 1'bx;

    // a gaussian draw of sigma sigma_mv (V); none for sigma 0
    function automatic real noise_v(input real sigma_mv);
        if (sigma_mv == 0.0) return 0.0;
        return sigma_mv * 1e-3 * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    always @(negedge clk) if (tab_ready) begin
        // range detector (a cycle late within det_late_mv of vsw, F1)
        if (!vdac_known) det = 1'bx;
        else if (vdac != vdac_last && vdac - p_vsw < p_late_mv * 1e-3
                                   && p_vsw - vdac < p_late_mv * 1e-3) n_late++;
        else det = (vdac > p_vsw);
        vdac_last = vdac;
        // the select (two $isunknown calls: Icarus 13 finds a concatenation of known bits unknown)
        if (fnor === 1'b1)                              sel = 1'b0;
        else if ($isunknown(fnor) || $isunknown(fnand)) sel = 1'bx;
        else if (fnand === 1'b1 && !vdac_known)         sel = 1'bx;
        else if (fnand === 1'b1 && vdac > p_vlo)        sel = 1'b1;
        else                                            sel = det;
        // the latches
        if (hold === 1'b0) begin
            if (!vdac_known) begin
                dnand <= #(p_tdn) 1'bx;
                dnor  <= #(p_tdr) 1'bx;
            end else begin
                if (vdac > p_vlo) begin
                    thr = vdac + pwl(T_OSN, vdac) * 1e-3 + noise_v(p_noise_nand_mv);
                    dnand <= #(p_tdn) (vin > thr);
                end
                if ($isunknown(trim)) dnor <= #(p_tdr) 1'bx;
                else begin
                    itrim = int'(trim);
                    thr = vdac + (pwl(T_OSR, vdac) + (itrim - 16) * p_tstep_mv) * 1e-3
                          + noise_v(p_noise_nor_mv);
                    dnor <= #(p_tdr) (vin > thr);
                end
            end
        end else if ($isunknown(hold)) begin
            dnand <= #(p_tdn) 1'bx;
            dnor  <= #(p_tdr) 1'bx;
        end
    end

    assign dout = sel ? dnand : dnor;
endmodule
