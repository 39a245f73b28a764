// Power-down reset bench of amaquad_seq (RTL, Icarus Verilog -g2012, with the kit's stdcell Verilog
// for the cells that the sequencer instantiates). Run by scripts/logic_reset.sh, which prints the
// figure reset_unknowns from the RESULT lines below.
//
// Five copies of the sequencer start from the unknown power-up state: pd = x and every flip-flop x
// for the first 1031 ns (the supply ramp), while each copy's clock is
//   u_low   running, low when pd rises (the clock gate's latch transparent)
//   u_high  running, high when pd rises (the latch closed)
//   u_st0   stopped low
//   u_st1   stopped high
//   u_stx   unknown (x) throughout
// Then pd = 1. The outputs (bias_en clk_en rst_int fast ready) are sampled 1 ns after pd rises and
// 10 ns after each of the next 16 edges of the running clock (17 samples). A bit counts once if it is
// x or z at any sample (unknown_after, at most 25), or known and not its power-down value
// (0 0 1 0 0) at any sample (wrong_after). unknown_before counts the bits still unknown just before
// pd rises: it must be 25, or the run did not start from the unknown state.
// The last line is END seq_reset_tb; a run that stops before it has not run to its end.
`timescale 1ns / 1ps
module seq_reset_tb;
    localparam real TCLK    = 125.0;
    localparam real T_PD    = 1031.0;   // 31 ns into a low half-period of clk_low
    localparam int  N_INST  = 5;
    localparam int  N_EDGES = 16;
    localparam logic [4:0] PD_STATE = 5'b00100;

    logic pd      = 1'bx;
    logic clk_low = 1'b0;
    wire  clk_high = ~clk_low;
    wire  clk_st0  = 1'b0;
    wire  clk_st1  = 1'b1;
    wire  clk_stx  = 1'bx;

    always #(TCLK / 2) clk_low = ~clk_low;

    wire [4:0] o [N_INST];
    string     name [N_INST] = '{"u_low", "u_high", "u_st0", "u_st1", "u_stx"};

    amaquad_seq u_low (.clk(clk_low), .pd(pd), .bias_en(o[0][4]), .clk_en(o[0][3]),
                       .rst_int(o[0][2]), .fast(o[0][1]), .ready(o[0][0]));
    amaquad_seq u_high (.clk(clk_high), .pd(pd), .bias_en(o[1][4]), .clk_en(o[1][3]),
                        .rst_int(o[1][2]), .fast(o[1][1]), .ready(o[1][0]));
    amaquad_seq u_st0 (.clk(clk_st0), .pd(pd), .bias_en(o[2][4]), .clk_en(o[2][3]),
                       .rst_int(o[2][2]), .fast(o[2][1]), .ready(o[2][0]));
    amaquad_seq u_st1 (.clk(clk_st1), .pd(pd), .bias_en(o[3][4]), .clk_en(o[3][3]),
                       .rst_int(o[3][2]), .fast(o[3][1]), .ready(o[3][0]));
    amaquad_seq u_stx (.clk(clk_stx), .pd(pd), .bias_en(o[4][4]), .clk_en(o[4][3]),
                       .rst_int(o[4][2]), .fast(o[4][1]), .ready(o[4][0]));

    logic [4:0] unknown [N_INST];
    logic [4:0] wrong [N_INST];
    int samples = 0;

    function automatic int ones(input logic [4:0] v);
        int n = 0;
        for (int b = 0; b < 5; b++) if (v[b] === 1'b1) n++;
        return n;
    endfunction

    task automatic sample();
        for (int i = 0; i < N_INST; i++)
            for (int b = 0; b < 5; b++) begin
                if (o[i][b] === 1'bx || o[i][b] === 1'bz) unknown[i][b] = 1'b1;
                else if (o[i][b] !== PD_STATE[b]) wrong[i][b] = 1'b1;
            end
        samples++;
    endtask

    initial begin
        int n_before, n_unknown, n_wrong;
        n_before = 0;
        for (int i = 0; i < N_INST; i++) begin
            unknown[i] = '0;
            wrong[i] = '0;
        end
        #(T_PD - 1.0);
        for (int i = 0; i < N_INST; i++)
            for (int b = 0; b < 5; b++) if (o[i][b] === 1'bx || o[i][b] === 1'bz) n_before++;
        if (clk_low !== 1'b0 || clk_high !== 1'b1) $fatal(1, "seq_reset_tb: clock phase at pd");
        #1.0;
        pd = 1'b1;
        #1.0;
        sample();
        for (int e = 0; e < N_EDGES; e++) begin
            @(clk_low);
            #10.0;
            sample();
        end
        n_unknown = 0;
        n_wrong = 0;
        for (int i = 0; i < N_INST; i++) begin
            n_unknown += ones(unknown[i]);
            n_wrong += ones(wrong[i]);
            if (unknown[i] != 0 || wrong[i] != 0)
                $display("%s: unknown bits %b, wrong bits %b (bias_en clk_en rst_int fast ready)",
                         name[i], unknown[i], wrong[i]);
        end
        $display("RESULT instances %0d", N_INST);
        $display("RESULT samples %0d", samples);
        $display("RESULT unknown_before %0d", n_before);
        $display("RESULT unknown_after %0d", n_unknown);
        $display("RESULT wrong_after %0d", n_wrong);
        $display("END seq_reset_tb");
        $finish(0);
    end

    initial begin
        #100_000;
        $fatal(1, "seq_reset_tb: time-out");
    end
endmodule
