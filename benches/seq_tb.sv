// Self-checking bench of the wake-up sequencer (rtl/amaquad_seq.sv, instance u_seq) inside the
// real-number model amaquad_model (Icarus Verilog -g2012, with the kit's stdcell Verilog). Run by
// scripts/logic_bench.sh, which prints bench_failures from the RESULT lines below.
//
// Edges are counted as the RTL header counts them: e1, e2, ... are the rising edges of the gated
// clock after pd falls. The bench counts the rising edges of its own clk after pd falls (k) and the
// rising edges of u_seq.gclk (g); with the gate open these are the same edges. Expected after edge k:
//   bias_en = clk_en = (k >= E_BIAS)       E_BIAS = 2
//   rst_int = (k <  E_REL)                 E_REL  = 2 + N_WAKE
//   fast    = (E_REL <= k < E_RDY)         E_RDY  = 2 + N_WAKE + N_SETTLE
//   ready   = (k >= E_RDY), the model's ready pin and u_seq's alike
//   g       = min(k, E_RDY): the gate closes in the end state
// Power-down state: bias_en = clk_en = 0, rst_int = 1, fast = 0, ready = 0.
//
// Scenarios (each wake-up starts from a power-down held for 3 clock periods):
//   full     pd falls with clk high and with clk low; every output sampled at the middle of each
//            clock half; each output changes once (fast twice), on its edge and at that edge's time;
//            the analog checks at ready and 16 us later
//   abort    pd raised at every point of a wake-up: before e1 (clk high, on its falling edge, clk
//            low), and after each edge e1 .. e(E_RDY+1): on the rising edge itself, mid-high, on the
//            falling edge, mid-low. Every output at its power-down value 10 ps later and through the
//            power-down that follows; then a full wake-up with the same counts
//   stop     the clock stopped low and stopped high for 1 us after each edge count 0 .. E_RDY: no
//            output moves and no gated edge while it stands; the counts hold in clock edges
// At every sample the outputs must be known (0 or 1) and outp, outn finite; monitors count any
// unknown output or ready high with pd high between samples, read at each sample.
//
// Analog (the model's outputs; VCM_OFS read from the parameter file, +amaquad_params=FILE):
//   "settled and within 10 mV of its common mode" at ready is read as three checks on the first
//   sample after the ready edge (a quarter period after it):
//     ready_diff     |outp - outn| / 2 <= 10 mV: each output within 10 mV of the outputs' common mode
//     ready_cm       |(outp + outn) / 2 - (vcm + VCM_OFS)| <= 10 mV: that common mode within 10 mV
//                    of its final value (the model's output common mode)
//     ready_settled  (full scenarios) the differential output at ready within 10 mV of its value
//                    16 us later (five free-ring time constants 2Q/w0 = 3.2 us)
//   pd_out   in power-down (after the 3-period hold), |outp - vcm| and |outn - vcm| <= 1 mV
//
// Run on 2026-12-24, `signoff sim signoff/amaquad.toml logic --corner tt` (RTL and model, parameters
// benches/seq_tb.params): 51764 checks, 0 failures; from the model, at ready (outp - outn) / 2 =
// -0.75 mV and the common mode vcm - 7.20 mV, 16 us later -0.50 mV. With the planted fault
// tests/faults/seq_ready_early.patch (ready one edge early): 1410 failures (ready, fast,
// gated_edges, order_fast, ready_time).
//
// Each failed check prints `FAIL <check> at <time>: <what>`; the end prints `RESULT failures N`,
// `RESULT checks M` and last `END seq_tb`. A missing plusarg, parameter file or VCM_OFS line, or a
// time-out, stops the run with $fatal before END.
`timescale 1ns / 1ps
module seq_tb;
    localparam int  N_WAKE   = 6;     // the RTL's defaults, which the model's u_seq uses (checked)
    localparam int  N_SETTLE = 4;
    localparam int  E_BIAS   = 2;
    localparam int  E_REL    = E_BIAS + N_WAKE;
    localparam int  E_RDY    = E_REL + N_SETTLE;
    localparam int  E_LAST   = E_RDY + 4;       // edges run in a full wake-up
    localparam real TCLK     = 125.0;           // 8 MHz
    localparam real TQ       = TCLK / 4.0;
    localparam real T_STOP   = 1000.0;          // clock stop: 8 periods, an even count of halves
    localparam real T_FINAL  = 16000.0;         // ready_settled: 16 us after ready
    localparam real VDD      = 1.2;
    localparam real VCM      = VDD / 2.0;
    localparam real TOL      = 10e-3;
    localparam real TOL_PD   = 1e-3;

    // points of a wake-up at which pd is raised or the clock stopped
    localparam int  AT_NONE = 0, AT_RISE = 1, AT_HIGH = 2, AT_FALL = 3, AT_LOW = 4;
    function automatic string at_name(input int at);
        case (at)
            AT_RISE: return "on the rising edge";
            AT_HIGH: return "mid-high";
            AT_FALL: return "on the falling edge";
            AT_LOW:  return "mid-low";
            default: return "none";
        endcase
    endfunction

    // ---- the model and its pins
    real  inp = VCM, inn = VCM, vcm = VCM, iref = 10e-6, vdda = VDD, vddd = VDD, vss = 0.0;
    real  outp, outn;
    logic clk = 1'b0;
    logic pd  = 1'bx;      // unknown until the first power-down, as at a supply ramp
    wire  ready;

    amaquad_model dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm), .iref(iref), .vdda(vdda),
        .vddd(vddd), .vss(vss), .clk(clk), .pd(pd), .ready(ready));

    wire bias_en = dut.u_seq.bias_en;
    wire clk_en  = dut.u_seq.clk_en;
    wire rst_int = dut.u_seq.rst_int;
    wire fast    = dut.u_seq.fast;
    wire rdy_seq = dut.u_seq.ready;
    wire gclk    = dut.u_seq.gclk;

    // ---- clock: toggles every half period while clk_run; a stop skips whole periods, so the
    // phase grid never moves
    logic clk_run = 1'b1;
    initial forever begin
        #(TCLK / 2.0);
        if (clk_run) clk = ~clk;
    end

    // ---- counts since pd fell
    int  k = 0;                 // clk rising edges with pd low
    int  g = 0;                 // u_seq.gclk rising edges
    real t_edge [0:E_LAST + 1];
    always @(posedge clk) if (pd === 1'b0) begin
        k++;
        if (k <= E_LAST + 1) t_edge[k] = $realtime;
    end
    always @(posedge gclk) g++;

    // ---- transitions of each output since pd fell: count, and the edge count k and time of the
    // last rise and fall
    localparam int N_OUT = 5;
    int  n_rise [N_OUT], n_fall [N_OUT], k_rise [N_OUT], k_fall [N_OUT];
    real t_rise [N_OUT], t_fall [N_OUT];
    bit  watch = 1'b0;

    task automatic note(input int i, input logic v);
        if (!watch) return;
        if (v === 1'b1) begin n_rise[i]++; k_rise[i] = k; t_rise[i] = $realtime; end
        else begin n_fall[i]++; k_fall[i] = k; t_fall[i] = $realtime; end
    endtask
    always @(bias_en) note(0, bias_en);
    always @(clk_en)  note(1, clk_en);
    always @(rst_int) note(2, rst_int);
    always @(fast)    note(3, fast);
    always @(ready)   note(4, ready);

    task automatic clear_counts();
        k = 0;
        g = 0;
        for (int i = 0; i < N_OUT; i++) begin
            n_rise[i] = 0; n_fall[i] = 0; k_rise[i] = -1; k_fall[i] = -1;
            t_rise[i] = -1.0; t_fall[i] = -1.0;
        end
    endtask

    // ---- monitors between samples (from the first power-down on)
    bit armed = 1'b0;
    int n_unknown_ev = 0;       // output changes to x or z
    int n_ready_pd = 0;         // ready high while pd is high
    wire [5:0] outs = {bias_en, clk_en, rst_int, fast, rdy_seq, ready};
    always @(outs) if (armed && $isunknown(outs)) n_unknown_ev++;
    // read 1 ps after each change: pd's own reset of ready lands in the same time step
    always @(ready or pd) #0.001 if (armed && pd === 1'b1 && ready !== 1'b0) n_ready_pd++;

    // ---- checks
    int    checks = 0;
    int    failures = 0;
    string scen = "init";

    task automatic check(input bit ok, input string name, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0.3f ns: %s (%s)", name, $realtime, what, scen);
        end
    endtask

    function automatic bit finite(input real x);
        return x == x && x < 1e30 && x > -1e30;
    endfunction

    // One sample: all outputs known, each at its value after k edges (kpd: the power-down state),
    // the gated-edge count, the monitors.
    task automatic sample(input bit in_pd);
        int  kk;
        bit  b, r, f, y;
        kk = in_pd ? 0 : k;
        b = kk >= E_BIAS;
        r = kk < E_REL;
        f = kk >= E_REL && kk < E_RDY;
        y = kk >= E_RDY;
        check(!$isunknown(outs), "unknown",
              $sformatf("bias_en clk_en rst_int fast ready(u_seq) ready(pin) = %b", outs));
        check(finite(outp) && finite(outn), "unknown", $sformatf("outp %g outn %g", outp, outn));
        check(bias_en === b, "bias_en", $sformatf("%b after %0d edges, expected %b", bias_en, kk, b));
        check(clk_en === b, "clk_en", $sformatf("%b after %0d edges, expected %b", clk_en, kk, b));
        check(rst_int === r, "rst_int", $sformatf("%b after %0d edges, expected %b", rst_int, kk, r));
        check(fast === f, "fast", $sformatf("%b after %0d edges, expected %b", fast, kk, f));
        check(rdy_seq === y, "ready", $sformatf("u_seq.ready %b after %0d edges, expected %b",
                                                 rdy_seq, kk, y));
        check(ready === rdy_seq, "ready_pin", $sformatf("model ready %b, u_seq.ready %b", ready,
                                                         rdy_seq));
        check(g == (kk < E_RDY ? kk : E_RDY), "gated_edges",
              $sformatf("%0d gated clock edges after %0d clock edges, expected %0d", g, kk,
                        kk < E_RDY ? kk : E_RDY));
        check(n_unknown_ev == 0, "unknown", $sformatf("%0d changes to x or z since the last sample",
                                                      n_unknown_ev));
        check(n_ready_pd == 0, "ready_pd", $sformatf("ready high %0d times with pd high since the last sample",
                                                     n_ready_pd));
        n_unknown_ev = 0;
        n_ready_pd = 0;
    endtask

    // ---- the parameter file (the model reads it too): VCM_OFS
    real vcm_ofs;
    task automatic read_params();
        string fname, name, line;
        int    fd, n;
        real   v;
        bit    found;
        if (!$value$plusargs("amaquad_params=%s", fname)) $fatal(1, "seq_tb: no +amaquad_params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "seq_tb: cannot open %s", fname);
        found = 0;
        while ($fgets(line, fd)) begin
            n = $sscanf(line, "%s %f", name, v);
            if (n == 2 && name == "VCM_OFS") begin
                vcm_ofs = v;
                found = 1;
            end
        end
        $fclose(fd);
        if (!found) $fatal(1, "seq_tb: no VCM_OFS line in %s", fname);
        if (vcm_ofs > 0.1 || vcm_ofs < -0.1) $fatal(1, "seq_tb: VCM_OFS %g V out of range", vcm_ofs);
    endtask

    // ---- power-down: pd raised now; outputs at their power-down values 10 ps later, and at every
    // half-period middle of a 3-period hold with the clock running; the outputs at vcm at its end
    task automatic power_down();
        pd = 1'b1;
        #0.01;
        watch = 0;
        g = 0;
        sample(1);
        while (clk_run !== 1'b1) #(TQ);
        repeat (3) begin
            @(posedge clk) #(TQ);
            sample(1);
            @(negedge clk) #(TQ);
            sample(1);
        end
        check(outp <= vcm + TOL_PD && outp >= vcm - TOL_PD && outn <= vcm + TOL_PD &&
              outn >= vcm - TOL_PD, "pd_out",
              $sformatf("outp - vcm %0.3f mV, outn - vcm %0.3f mV", (outp - vcm) * 1e3,
                        (outn - vcm) * 1e3));
    endtask

    // ---- clock stop at a half-period middle, for T_STOP: nothing moves
    task automatic stop_clock(input string lvl);
        int k0, g0;
        k0 = k;
        g0 = g;
        clk_run = 1'b0;
        repeat (4) begin
            #(T_STOP / 4.0);
            sample(0);
        end
        check(k == k0 && g == g0, "stop_hold",
              $sformatf("clock stopped %s: %0d clock and %0d gated edges counted while it stood",
                        lvl, k - k0, g - g0));
        clk_run = 1'b1;
    endtask

    // ---- a wake-up from power-down. pd falls at the middle of the clock's high (fall_high) or low
    // half. With ab_at != AT_NONE, pd rises at that point after ab_k edges and the task returns;
    // with st_at (AT_HIGH or AT_LOW), the clock stops at that middle after st_k edges.
    task automatic wake(input bit fall_high, input int ab_k, input int ab_at, input int st_k,
                        input int st_at, input bit long_settle);
        real d_rdy, c_rdy;
        // to the chosen half's middle
        if (fall_high) @(posedge clk); else @(negedge clk);
        #(TQ);
        clear_counts();
        watch = 1;
        pd = 1'b0;
        #0.01;
        sample(0);
        if (fall_high) begin
            if (st_k == 0 && st_at == AT_HIGH) stop_clock("high");
            if (ab_k == 0 && ab_at == AT_HIGH) begin #(TCLK / 8.0); power_down(); return; end
            @(negedge clk);
            if (ab_k == 0 && ab_at == AT_FALL) begin power_down(); return; end
            #(TQ);
            sample(0);
        end
        if (st_k == 0 && st_at == AT_LOW) stop_clock("low");
        if (ab_k == 0 && ab_at == AT_LOW) begin #(TCLK / 8.0); power_down(); return; end
        for (int e = 1; e <= E_LAST; e++) begin
            @(posedge clk);
            if (ab_k == e && ab_at == AT_RISE) begin power_down(); return; end
            #(TQ);
            sample(0);
            if (e == E_RDY) begin
                d_rdy = (outp - outn) / 2.0;
                c_rdy = (outp + outn) / 2.0;
                check(d_rdy <= TOL && d_rdy >= -TOL, "ready_diff",
                      $sformatf("(outp - outn) / 2 = %0.3f mV at ready, beyond 10 mV either way", d_rdy * 1e3));
                check(c_rdy - vcm - vcm_ofs <= TOL && c_rdy - vcm - vcm_ofs >= -TOL, "ready_cm",
                      $sformatf("output common mode - (vcm + VCM_OFS) = %0.3f mV at ready",
                                (c_rdy - vcm - vcm_ofs) * 1e3));
            end
            if (st_k == e && st_at == AT_HIGH) stop_clock("high");
            if (ab_k == e && ab_at == AT_HIGH) begin power_down(); return; end
            @(negedge clk);
            if (ab_k == e && ab_at == AT_FALL) begin power_down(); return; end
            #(TQ);
            sample(0);
            if (st_k == e && st_at == AT_LOW) stop_clock("low");
            if (ab_k == e && ab_at == AT_LOW) begin power_down(); return; end
        end
        // the whole wake-up: each output changed once (fast twice), on its edge, at its time
        check(n_rise[0] == 1 && n_fall[0] == 0 && k_rise[0] == E_BIAS && t_rise[0] == t_edge[E_BIAS],
              "order_bias_en", $sformatf("%0d rises, %0d falls, last rise at edge %0d (expected 1 rise at e%0d)",
                                         n_rise[0], n_fall[0], k_rise[0], E_BIAS));
        check(n_rise[1] == 1 && n_fall[1] == 0 && k_rise[1] == E_BIAS && t_rise[1] == t_edge[E_BIAS],
              "order_clk_en", $sformatf("%0d rises, %0d falls, last rise at edge %0d (expected 1 rise at e%0d)",
                                        n_rise[1], n_fall[1], k_rise[1], E_BIAS));
        check(n_fall[2] == 1 && n_rise[2] == 0 && k_fall[2] == E_REL && t_fall[2] == t_edge[E_REL],
              "order_rst_int", $sformatf("%0d falls, %0d rises, last fall at edge %0d (expected 1 fall at e%0d)",
                                         n_fall[2], n_rise[2], k_fall[2], E_REL));
        check(n_rise[3] == 1 && n_fall[3] == 1, "fast_glitch",
              $sformatf("fast rose %0d and fell %0d times (expected once each)", n_rise[3], n_fall[3]));
        check(k_rise[3] == E_REL && t_rise[3] == t_edge[E_REL] && k_fall[3] == E_RDY &&
              t_fall[3] == t_edge[E_RDY], "order_fast",
              $sformatf("fast rose at edge %0d and fell at edge %0d (expected e%0d, e%0d)", k_rise[3],
                        k_fall[3], E_REL, E_RDY));
        check(n_rise[4] == 1 && n_fall[4] == 0 && k_rise[4] == E_RDY && t_rise[4] == t_edge[E_RDY],
              "ready_time", $sformatf("ready rose %0d times, last at edge %0d, %0.3f ns (expected once, at e%0d, %0.3f ns)",
                                      n_rise[4], k_rise[4], t_rise[4], E_RDY, t_edge[E_RDY]));
        if (long_settle) begin
            #(T_FINAL - (E_LAST - E_RDY) * TCLK - TCLK / 2.0);
            check((outp - outn) / 2.0 - d_rdy <= TOL && (outp - outn) / 2.0 - d_rdy >= -TOL,
                  "ready_settled", $sformatf("(outp - outn) / 2 moved %0.3f mV from ready to 16 us after",
                                             ((outp - outn) / 2.0 - d_rdy) * 1e3));
            $display("seq_tb: %s: at ready (outp - outn) / 2 = %0.4f mV, common mode - vcm = %0.4f mV; 16 us later %0.4f mV, %0.4f mV",
                     scen, d_rdy * 1e3, (c_rdy - vcm) * 1e3, (outp - outn) / 2.0 * 1e3,
                     ((outp + outn) / 2.0 - vcm) * 1e3);
            sample(0);
        end
    endtask

    initial begin
        int nab;
        read_params();
        if (dut.u_seq.N_WAKE != N_WAKE || dut.u_seq.N_SETTLE != N_SETTLE)
            $fatal(1, "seq_tb: u_seq has N_WAKE %0d, N_SETTLE %0d; the bench expects %0d, %0d",
                   dut.u_seq.N_WAKE, dut.u_seq.N_SETTLE, N_WAKE, N_SETTLE);
        #(1000.0 + TQ);            // supply ramp with pd unknown
        scen = "first power-down";
        pd = 1'b1;
        #0.01;
        armed = 1;                 // the monitors count from the first power-down on
        power_down();

        // full wake-ups, pd falling with clk high and with clk low
        scen = "full, pd falls with clk high";
        wake(1, -1, AT_NONE, -1, AT_NONE, 1);
        power_down();
        scen = "full, pd falls with clk low";
        wake(0, -1, AT_NONE, -1, AT_NONE, 1);
        scen = "power-down from the end state";
        power_down();

        // pd raised at every point of a wake-up, then a whole wake-up again
        nab = 0;
        for (int e = 0; e <= E_RDY + 1; e++)
            for (int at = AT_RISE; at <= AT_LOW; at++) begin
                if (e == 0 && at == AT_RISE) continue;     // before e1 there is no rising edge
                scen = $sformatf("abort after %0d edges, %s", e, at_name(at));
                wake(e % 2 == 0 || e == 0, e, at, -1, AT_NONE, 0);
                nab++;
                scen = $sformatf("full after the abort after %0d edges, %s", e, at_name(at));
                wake(e % 2 == 1, -1, AT_NONE, -1, AT_NONE, 0);
                power_down();
            end

        // the clock stopped low and high after each edge count
        for (int e = 0; e <= E_RDY; e++)
            for (int at = AT_HIGH; at <= AT_LOW; at += AT_LOW - AT_HIGH) begin
                scen = $sformatf("clock stopped %s after %0d edges", at == AT_HIGH ? "high" : "low", e);
                wake(1, -1, AT_NONE, e, at, 0);
                power_down();
            end

        $display("seq_tb: %0d aborted wake-ups, %0d clock stops, N_WAKE %0d, N_SETTLE %0d, VCM_OFS %0.2f mV",
                 nab, 2 * (E_RDY + 1), N_WAKE, N_SETTLE, vcm_ofs * 1e3);
        $display("RESULT failures %0d", failures);
        $display("RESULT checks %0d", checks);
        $display("END seq_tb");
        $finish(0);
    end

    initial begin
        #2_000_000;
        $fatal(1, "seq_tb: time-out");
    end
endmodule
