// Reset, power-up and wake-up test of amaquad_seq (Icarus Verilog, -g2012), with the kit's stdcell
// Verilog for the cells that the sequencer instantiates (and, with -DNETLIST, for the whole
// synthesised netlist build/seq/amaquad_seq.v).
//   1. pd = 1: from the unknown power-up state and at any clock phase, no output is x or z and the
//      reset values hold (bias_en = clk_en = 0, rst_int = 1, fast = 0, ready = 0), the gated clock
//      stays low.
//   2. R17 (RTL only: the kit's flip-flops are primitives and cannot be loaded): every one of the 64
//      flip-flop states, loaded with pd = 0 and the clock running: after each clock edge, ready = 1
//      only with bias_en = clk_en = 1, rst_int = fast = 0; the legal end state within
//      N_WAKE + N_SETTLE + 2 edges; then the gated clock stops and the outputs hold.
//   3. Wake-up, pd falling in either clock phase: bias_en at edge 2, rst_int falls at edge
//      2 + N_WAKE (fast rises with it), ready at edge 2 + N_WAKE + N_SETTLE (fast falls with it),
//      counted in clk rising edges after pd falls; no gated clock edge after ready; pd = 1 in the
//      middle of a wake-up resets at once.
// Any failure or unknown output prints FAIL and ends with exit code 1; the run prints PASS otherwise.
`timescale 1ns / 1ps
module seq_tb;
    parameter int N_WAKE   = 6;
    parameter int N_SETTLE = 4;
    localparam real TCLK = 125.0;
    localparam int  E_BIAS = 2;
    localparam int  E_REL  = 2 + N_WAKE;
    localparam int  E_RDY  = 2 + N_WAKE + N_SETTLE;
    // R17's bound; it holds for the defaults. With other parameters the six-code ring sets it
    // (at most 2 + 6 + 6 edges), and the run passes its own bound.
    parameter int MAX_EDGES = N_WAKE + N_SETTLE + 2;

    logic clk = 1'b0;
    logic pd  = 1'bx;       // the supply ramp: pd unknown, flip-flops unknown
    logic run_clk = 1'b0;
    wire  bias_en, clk_en, rst_int, fast, ready;
    int   errors = 0;
    int   gclk_edges = 0;
    logic [5:0] load;       // state loaded into {b, rel, y, j} by test 2

`ifdef NETLIST
    amaquad_seq dut (.clk(clk), .pd(pd), .bias_en(bias_en), .clk_en(clk_en), .rst_int(rst_int),
                     .fast(fast), .ready(ready));
    wire gclk = dut.gclk;
`else
    amaquad_seq #(.N_WAKE(N_WAKE), .N_SETTLE(N_SETTLE)) dut (
        .clk(clk), .pd(pd), .bias_en(bias_en), .clk_en(clk_en), .rst_int(rst_int), .fast(fast),
        .ready(ready));
    wire gclk = dut.gclk;
`endif

    always #(TCLK / 2) if (run_clk) clk = ~clk;
    always @(posedge gclk) gclk_edges++;

    wire [4:0] outs = {bias_en, clk_en, rst_int, fast, ready};

    task automatic fail(input string what);
        errors++;
        $display("FAIL t=%0t ns: %s (bias_en clk_en rst_int fast ready = %b)", $time, what, outs);
    endtask

    task automatic known(input string where);
        if ($isunknown(outs)) fail({"unknown output ", where});
    endtask

    task automatic expect_reset(input string where);
        known(where);
        if (outs !== 5'b00100) fail({"not the power-down state ", where});
    endtask

    function automatic bit is_end();
        return outs === 5'b11001;
    endfunction

    task automatic legal(input string where);
        known(where);
        if (ready === 1'b1 && !is_end()) fail({"ready high outside the end state ", where});
        if (fast === 1'b1 && (rst_int !== 1'b0 || ready !== 1'b0)) fail({"fast with ", where});
    endtask

    // Wait for the next clk rising edge and sample in the low half that follows.
    task automatic edge_then_sample();
        @(posedge clk);
        #(TCLK * 0.75);
    endtask

    // ---- 1. power-down
    task automatic test_reset();
        #7;
        pd = 1'b1;
        #1;
        expect_reset("after pd = 1 at time 0 (no clock)");
        run_clk = 1'b1;
        gclk_edges = 0;
        repeat (8) begin
            @(clk);
            #13;
            expect_reset("with pd = 1 and the clock running");
        end
        if (gclk_edges != 0) fail("gated clock toggles in power-down");
    endtask

    // ---- 3. normal wake-up; pd falls 'skew' ns after a clk rising edge
    task automatic test_wakeup(input real skew);
        int e;
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        expect_reset("before the wake-up");
        @(posedge clk);
        #(skew);
        pd = 1'b0;
        for (e = 1; e <= E_RDY + 6; e++) begin
            edge_then_sample();
            legal("during the wake-up");
            if (bias_en !== (e >= E_BIAS)) fail($sformatf("bias_en at edge %0d", e));
            if (clk_en !== (e >= E_BIAS)) fail($sformatf("clk_en at edge %0d", e));
            if (rst_int !== (e < E_REL)) fail($sformatf("rst_int at edge %0d", e));
            if (fast !== (e >= E_REL && e < E_RDY)) fail($sformatf("fast at edge %0d", e));
            if (ready !== (e >= E_RDY)) fail($sformatf("ready at edge %0d", e));
            if (e == E_RDY) gclk_edges = 0;
        end
        if (gclk_edges != 0) fail("gated clock still toggles after ready");
        // pd again in the middle of a wake-up: reset at once, between clock edges
        pd = 1'b1;
        repeat (2) @(posedge clk);
        #3 pd = 1'b0;
        repeat (E_BIAS + 2) @(posedge clk);
        #10 pd = 1'b1;
        #1 expect_reset("at once after pd rises in the middle of a wake-up");
    endtask

`ifndef NETLIST
    // ---- 2. R17: every flip-flop state with pd = 0 and the clock running
    task automatic test_states();
        int s, e, reached, worst;
        worst = 0;
        for (s = 0; s < 64; s++) begin
            pd = 1'b1;
            @(negedge clk);
            pd = 1'b0;
            #5;
            load = s[5:0];
            force dut.b   = load[5];
            force dut.rel = load[4];
            force dut.y   = load[3];
            force dut.j   = load[2:0];
            #1;
            release dut.b;
            release dut.rel;
            release dut.y;
            release dut.j;
            #1;
            known($sformatf("in loaded state %0d", s));
            reached = is_end() ? 0 : -1;
            for (e = 1; e <= MAX_EDGES + 4; e++) begin
                edge_then_sample();
                legal($sformatf("from loaded state %0d, edge %0d", s, e));
                if (reached < 0 && is_end()) reached = e;
                if (reached >= 0 && !is_end())
                    fail($sformatf("left the end state, loaded state %0d edge %0d", s, e));
                if (reached >= 0 && e == reached + 1) gclk_edges = 0;
            end
            if (reached < 0 || reached > MAX_EDGES)
                fail($sformatf("loaded state %0d: end state at edge %0d, limit %0d", s, reached,
                               MAX_EDGES));
            if (gclk_edges != 0) fail($sformatf("loaded state %0d: gate open in the end state", s));
            if (reached > worst) worst = reached;
        end
        $display("R17: 64 states, end state within %0d edges (limit %0d)", worst, MAX_EDGES);
    endtask
`endif

    initial begin
        test_reset();
        test_wakeup(20.0);       // pd falls while clk is high (latch closed)
        test_wakeup(TCLK * 0.75); // pd falls while clk is low (latch transparent)
`ifndef NETLIST
        test_states();
`endif
        if (errors == 0) begin
            $display("PASS (N_WAKE = %0d, N_SETTLE = %0d)", N_WAKE, N_SETTLE);
            $finish(0);
        end else begin
            $display("FAIL: %0d errors", errors);
            $fatal(1, "seq_tb failed");
        end
    end

    initial begin
        #1_000_000;
        $fatal(1, "FAIL: time-out");
    end
endmodule
