// amaquad_model: real-number model of the amaquad switched-capacitor band-pass biquad, for Icarus
// Verilog (iverilog -g2012; no synthesis). amaquad_core_model steps the charge equations of both
// integrators phase by phase, with each OTA's gain, offset, tanh limit and settling residue;
// amaquad_model gives it the macro's ports and the RTL sequencer. Its parameters come from the file
// named by the plusarg +amaquad_params=FILE; what they mean, what the model holds and what it leaves
// out are in the amaquad datasheet, section "Real-number model".
`timescale 1ns / 1ps

module amaquad_core_model (
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    input  logic clk,
    input  logic bias_en,
    input  logic clk_en,
    input  logic rst_int,
    input  logic fast,
    output real  outp,
    output real  outn
);

    // ---- parameters, from the file --------------------------------------------------------
    // The array's couplings (R32), in units, each differential (the coupling to the net of the same
    // half less that to the other half's), from the array bench's network (meas/capacitors.py
    // model_capacitors, CF's floating plate folded in): CA, CB, C1, C3, C4 and C5 are those network
    // values, and
    //   CVO1 CU2        unswitched: vo to g1 (term CVO1 (e1 - vo)), the input to g2 (CU2 (e2 - u))
    //   K5V1 K5VO K5U   C5's top plate to v1, vo, u: with it on g1 in phase 1, K5x (e1 - x)
    //   K3V1 K3VO K3U   C3's top plate to v1, vo, u: with it on g2 (crossed) in phase 2, K3x (e2 + x)
    // Each term's share of the node's total capacitance counts it the same way (fF against pF).
    localparam int NP = 24;
    real CA, CB, C1, C3, C4, C5, CF, A1, A2, VOS1, VOS2, VSW1, VSW2, EPS1, EPS2, VCM_OFS;
    real CVO1, CU2, K5V1, K5VO, K5U, K3V1, K3VO, K3U;

    function automatic string param_name(input int k);
        case (k)
            0: return "CA";    1: return "CB";    2: return "C1";    3: return "C3";
            4: return "C4";    5: return "C5";    6: return "CF";    7: return "A1";
            8: return "A2";    9: return "VOS1"; 10: return "VOS2"; 11: return "VSW1";
           12: return "VSW2"; 13: return "EPS1"; 14: return "EPS2"; 15: return "VCM_OFS";
           16: return "CVO1"; 17: return "CU2";  18: return "K5V1"; 19: return "K5VO";
           20: return "K5U";  21: return "K3V1"; 22: return "K3VO"; 23: return "K3U";
            default: return "";
        endcase
    endfunction

    task automatic read_params();
        string file, line, name, value, rest;
        real   p [NP];
        int    seen [NP];
        int    fd, n, k, hit, lineno, cut;
        real   x;
        if (!$value$plusargs("amaquad_params=%s", file))
            $fatal(1, "amaquad_model: no parameter file: give +amaquad_params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "amaquad_model: parameter file %s: cannot open it", file);
        for (k = 0; k < NP; k++) seen[k] = 0;
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            cut = -1;
            for (k = 0; k < line.len(); k++)
                if (cut < 0 && line[k] == "#") cut = k;
            if (cut == 0) continue;
            if (cut > 0) line = line.substr(0, cut - 1);
            name = ""; value = ""; rest = "";
            n = $sscanf(line, "%s %s %s", name, value, rest);
            if (n <= 0) continue;                                 // blank or comment only
            if (n != 2)
                $fatal(1, "amaquad_model: %s:%0d: expected `NAME VALUE`, got: %s", file, lineno, line);
            hit = -1;
            for (k = 0; k < NP; k++) if (name == param_name(k)) hit = k;
            if (hit < 0)
                $fatal(1, "amaquad_model: %s:%0d: unknown parameter %s", file, lineno, name);
            if (seen[hit])
                $fatal(1, "amaquad_model: %s:%0d: parameter %s given twice", file, lineno, name);
            rest = "";
            n = $sscanf(value, "%f%s", x, rest);
            if (n != 1 || !(x == x) || x > 1e300 || x < -1e300)
                $fatal(1, "amaquad_model: %s:%0d: %s: not a number: %s", file, lineno, name, value);
            seen[hit] = 1;
            p[hit] = x;
        end
        $fclose(fd);
        for (k = 0; k < NP; k++)
            if (!seen[k]) $fatal(1, "amaquad_model: %s: parameter %s missing", file, param_name(k));
        CA = p[0]; CB = p[1]; C1 = p[2]; C3 = p[3]; C4 = p[4]; C5 = p[5]; CF = p[6];
        A1 = p[7]; A2 = p[8]; VOS1 = p[9]; VOS2 = p[10]; VSW1 = p[11]; VSW2 = p[12];
        EPS1 = p[13]; EPS2 = p[14]; VCM_OFS = p[15];
        CVO1 = p[16]; CU2 = p[17]; K5V1 = p[18]; K5VO = p[19]; K5U = p[20];
        K3V1 = p[21]; K3VO = p[22]; K3U = p[23];
        for (k = 0; k < 7; k++)
            if (!(p[k] > 0)) $fatal(1, "amaquad_model: %s: %s = %g: a capacitor needs more than 0 units", file, param_name(k), p[k]);
        if (!(A1 > 1 && A2 > 1)) $fatal(1, "amaquad_model: %s: A1 and A2 must exceed 1", file);
        if (!(VSW1 > 0 && VSW2 > 0)) $fatal(1, "amaquad_model: %s: VSW1 and VSW2 must exceed 0", file);
        if (!(EPS1 >= 0 && EPS1 < 1 && EPS2 >= 0 && EPS2 < 1))
            $fatal(1, "amaquad_model: %s: EPS1 and EPS2 must lie in [0, 1)", file);
    endtask

    // ---- state ------------------------------------------------------------------------------
    real  q1, q2;        // charge at g1 and g2 (units x V)
    real  v1, vo;        // integrator outputs, differential (V)
    real  qcf;           // charge on CF's free plate while it is off g2
    logic c5_on, c3_on, cf_on;
    real  u_edge;        // the input at a clock edge
    logic ready_params = 1'b0;

    // The OTA's settled output: solve q = ctot e - sx - cfb v with e = vos - (vsw / a) atanh(v / vsw).
    // f(v) falls monotonically from +inf at -vsw to -inf at +vsw: Newton steps inside a bracket.
    function automatic real settled(input real q, ctot, sx, cfb, a, vos, vsw);
        real lo, hi, v, f, df, vn, r;
        int  k;
        lo = -vsw * (1 - 1e-12);
        hi =  vsw * (1 - 1e-12);
        v = (ctot * vos - sx - q) / (cfb + ctot / a);            // the linear OTA's answer
        if (v <= lo || v >= hi) v = 0.0;
        for (k = 0; k < 200; k++) begin
            r = v / vsw;
            f = ctot * (vos - vsw / a * $atanh(r)) - sx - cfb * v - q;
            if (f > 0) lo = v; else hi = v;
            df = -ctot / (a * (1 - r * r)) - cfb;
            vn = v - f / df;
            if (!(vn > lo && vn < hi)) vn = (lo + hi) / 2;
            if (vn - v < 1e-14 && v - vn < 1e-14) return vn;
            v = vn;
        end
        $fatal(1, "amaquad_model: the OTA equation did not converge (q = %g)", q);
        return v;
    endfunction

    function automatic real ctot1();
        return CA + C1 + CVO1 + (c5_on ? C5 + K5V1 + K5VO + K5U : 0.0);
    endfunction
    function automatic real c4eff();
        return C4 + (cf_on ? CF : 0.0);
    endfunction
    function automatic real ctot2();
        return CB + c4eff() + CU2 + (c3_on ? C3 + K3V1 + K3VO + K3U : 0.0);
    endfunction
    // The charge equations, q = ctot e - sx - cfb v (v the node's own OTA output):
    //   g1: q1 = ctot1 e1 + C1 u - CA v1 - CVO1 vo - [K5V1 v1 + K5VO vo + K5U u]
    //   g2: q2 = ctot2 e2 - CB vo - C4eff v1 - CU2 u + [K3V1 v1 + K3VO vo + K3U u]
    // ([...] while that capacitor is on the node)
    function automatic real sx1(input real u);
        return -C1 * u + CVO1 * vo + (c5_on ? K5VO * vo + K5U * u : 0.0);
    endfunction
    function automatic real cfb1();
        return CA + (c5_on ? K5V1 : 0.0);
    endfunction
    function automatic real sx2(input real u);
        return c4eff() * v1 + CU2 * u - (c3_on ? K3V1 * v1 + K3U * u : 0.0);
    endfunction
    function automatic real cfb2();
        return CB - (c3_on ? K3VO : 0.0);
    endfunction
    // virtual-ground voltages from the charge and the present outputs
    function automatic real e1(input real u);
        return (q1 + sx1(u) + cfb1() * v1) / ctot1();
    endfunction
    function automatic real e2(input real u);
        return (q2 + sx2(u) + cfb2() * vo) / ctot2();
    endfunction

    task automatic update_out();
        if (bias_en !== 1'b1) begin
            outp = vcm;
            outn = vcm;
        end else begin
            outp = vcm + VCM_OFS + vo / 2;
            outn = vcm + VCM_OFS - vo / 2;
        end
    endtask

    // Reset: every capacitor at zero differential charge, C1 holding its input, outputs at the CM.
    task automatic clear();
        v1 = 0.0;
        vo = 0.0;
        q1 = C1 * (inp - inn);
        q2 = -CU2 * (inp - inn);
        qcf = 0.0;
    endtask

    // The results of the phase that ends now: integrator 1, then integrator 2 (which sees v1's end);
    // a second pass gives integrator 1 vo's end through CVO1 and K5VO (without them it repeats the
    // first exactly).
    task automatic end_phase();
        real u, vinf, v1_start, vo_start;
        int  pass;
        u = inp - inn;
        v1_start = v1;
        vo_start = vo;
        for (pass = 0; pass < 2; pass++) begin
            vinf = settled(q1, ctot1(), sx1(u), cfb1(), A1, VOS1, VSW1);
            v1 = vinf + EPS1 * (v1_start - vinf);
            vinf = settled(q2, ctot2(), sx2(u), cfb2(), A2, VOS2, VSW2);
            vo = vinf + EPS2 * (vo_start - vinf);
        end
    endtask

    initial begin
        read_params();
        c5_on = 1'b0;
        c3_on = 1'b0;
        cf_on = 1'b0;
        clear();
        ready_params = 1'b1;
        update_out();
    end

    // rising edge: phase 2 ends, phase 1 starts (C3 leaves g2, C5 samples vo and joins g1)
    always @(posedge clk) if (ready_params && bias_en === 1'b1 && clk_en === 1'b1) begin
        if (rst_int !== 1'b0) clear();
        else begin
            end_phase();
            u_edge = inp - inn;
            // C3 leaves g2 with its charge; C5 joins g1 with what its top plate held at vcmi
            if (c3_on) q2 = q2 - (C3 + K3V1 + K3VO + K3U) * e2(u_edge) - K3V1 * v1 - K3VO * vo - K3U * u_edge;
            q1 = q1 - C5 * vo - K5V1 * v1 - K5VO * vo - K5U * u_edge;
        end
        c3_on = 1'b0;
        c5_on = 1'b1;
        update_out();
    end

    // falling edge: phase 1 ends, phase 2 starts (C5 leaves g1, C3 samples v1 and joins g2)
    always @(negedge clk) if (ready_params && bias_en === 1'b1 && clk_en === 1'b1) begin
        if (rst_int !== 1'b0) clear();
        else begin
            end_phase();
            u_edge = inp - inn;
            // C5 leaves g1 with its charge; C3 joins g2 (crossed) with what its top plate held at vcmi
            if (c5_on) q1 = q1 - (C5 + K5V1 + K5VO + K5U) * e1(u_edge) + K5V1 * v1 + K5VO * vo + K5U * u_edge;
            q2 = q2 + C3 * v1 + K3V1 * v1 + K3VO * vo + K3U * u_edge;
        end
        c5_on = 1'b0;
        c3_on = 1'b1;
        update_out();
    end

    // the phases (re)start with clk_en: the phase of the clock's present level
    always @(posedge clk_en) begin
        c5_on = (clk === 1'b1);
        c3_on = (clk === 1'b0);
    end

    // reset and power-down as levels; a release takes C1's charge at the input of that instant
    always @(rst_int or bias_en) if (ready_params) begin
        clear();
        if (bias_en !== 1'b1) begin
            c5_on = 1'b0;
            c3_on = 1'b0;
            cf_on = 1'b0;
        end
        update_out();
    end

    // CF in parallel with C4 while fast is high: it brings and takes its free plate's charge
    always @(fast) if (ready_params) begin
        if (fast === 1'b1 && !cf_on) begin
            q2 = q2 + qcf;
            cf_on = 1'b1;
        end else if (fast !== 1'b1 && cf_on) begin
            qcf = CF * (e2(inp - inn) - v1);
            q2 = q2 - qcf;
            cf_on = 1'b0;
        end
    end

    always @(vcm) if (ready_params) update_out();

endmodule


// The macro: ports of spice/amaquad.spice. The sequencer is the project's RTL (so ready follows
// N_WAKE and N_SETTLE exactly); iref and the supplies are ports only (the model draws no current
// and does not check their levels).
module amaquad_model (
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    input  real  vcm,
    input  real  iref,
    input  logic clk,
    input  logic pd,
    output logic ready,
    input  real  vdda,
    input  real  vddd,
    input  real  vss
);
    logic bias_en, clk_en, rst_int, fast;

    amaquad_seq u_seq (
        .clk    (clk),
        .pd     (pd),
        .bias_en(bias_en),
        .clk_en (clk_en),
        .rst_int(rst_int),
        .fast   (fast),
        .ready  (ready)
    );

    amaquad_core_model u_core (
        .inp    (inp),
        .inn    (inn),
        .vcm    (vcm),
        .clk    (clk),
        .bias_en(bias_en),
        .clk_en (clk_en),
        .rst_int(rst_int),
        .fast   (fast),
        .outp   (outp),
        .outn   (outn)
    );
endmodule
