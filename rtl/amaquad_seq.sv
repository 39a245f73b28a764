// amaquad_seq: wake-up sequencer of the amaquad switched-capacitor biquad.
//
// pd = 1 resets every flip-flop asynchronously and closes the clock gate:
//   bias_en = 0, clk_en = 0, rst_int = 1, fast = 0, ready = 0.
// After pd falls (gated clock edges e1, e2, ... of the 8 MHz clock):
//   e1                    j[0] rises: second synchroniser stage (the gate's latch is the first)
//   e2                    bias_en = clk_en = 1, rst_int held
//   e2 + N_WAKE           rst_int = 0, fast = 1
//   e2 + N_WAKE + N_SETTLE  ready = 1, fast = 0; the clock gate closes (legal end state)
// With the defaults (6, 4): bias at e2, release at e8, ready at e12.
//
// State: six flip-flops; bias_en and ready are flip-flop outputs, clk_en one through a kit buffer
// and rst_int one through an inverter.
//   b    bias_en, and clk_en through its own sg13g2_buf_1 (one flip-flop, two pins, no port-to-port
//        assign: that would become a 0 V source in the SPICE view)
//   rel  rst_int = ~rel
//   y    ready
//   j    3-bit Johnson counter, free-running while the gate is open (one bit changes an edge)
// fast = ~(rst_int | ready) is one NOR2 cell of two flip-flop outputs that never change on the same
// edge of a wake-up: it rises with rel (ready stable at 0) and falls with y (rst_int stable at 0),
// so it has no glitch; ready and fast both change on the edge that sets y, from y's output.
//
// Metastability: on e1 (reset release and the latch's first open phase may meet the same edge) only
// j[0] can change; every other flip-flop has D = Q in the reset state.
//
// Power-up with pd low (R17): b and rel only rise (b on the first edge with the ring off 000), y is
// set only from b = rel = 1 and cleared at once otherwise, the Johnson counter leaves its two unused
// codes (010, 101) in at most two edges, and the gate is closed only when b = rel = y = 1 (the
// legal end state). With the defaults every state reaches the
// end state within N_WAKE + N_SETTLE + 2 = 12 edges (tests/test_seq_reset.sh checks all 64); with
// other parameters the six-code ring bounds it by 14.
//
// The count events are decodes of the Johnson ring: b rises at the code after e1; rel rises when the
// ring has gone round N_WAKE codes after b; y rises N_SETTLE codes after rel. The ring has 6 codes, so
// 1 <= N_WAKE <= 6 and 1 <= N_SETTLE <= 6.
module amaquad_seq #(
    parameter int N_WAKE   = 6,
    parameter int N_SETTLE = 4
) (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic clk_en,
    output logic rst_int,
    output logic fast,
    output logic ready
);

    if (N_WAKE < 1 || N_WAKE > 6) $error("amaquad_seq: N_WAKE must be 1..6");
    if (N_SETTLE < 1 || N_SETTLE > 6) $error("amaquad_seq: N_SETTLE must be 1..6");

    // Johnson ring 000 -> 001 -> 011 -> 111 -> 110 -> 100 -> 000: code k is the k-th after 000, and
    // each code is told by two adjacent bits, which 'hit' checks.
    function automatic logic hit(input logic [2:0] s, input int k);
        case (k % 6)
            0:       return ~s[2] & ~s[0];
            1:       return ~s[1] &  s[0];
            2:       return ~s[2] &  s[1];
            3:       return  s[2] &  s[0];
            4:       return  s[1] & ~s[0];
            default: return  s[2] & ~s[1];
        endcase
    endfunction

    // Code held when an event fires: b on the first edge off the reset code (code 1 after e1);
    // rel N_WAKE edges after b; y N_SETTLE edges after rel.
    localparam int K_BIAS = 1;
    localparam int K_REL  = K_BIAS + N_WAKE;
    localparam int K_RDY  = K_REL + N_SETTLE;

    logic       gclk, gate;
    logic       b, rel, y;
    logic [2:0] j;

    // Clock gate: its latch (transparent while clk is low) is the first synchroniser stage of pd.
    assign gate = ~(pd | (b & rel & y));

    sg13g2_lgcp_1 u_icg (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(gate)
    );

    always_ff @(posedge gclk or posedge pd) begin
        if (pd) begin
            j   <= 3'b000;
            b   <= 1'b0;
            rel <= 1'b0;
            y   <= 1'b0;
        end else begin
            // Johnson shift; the unused codes 010 and 101 fall into the ring (010 -> 100).
            j   <= {j[1], j[0], ~j[2] & (~j[1] | j[0])};
            b   <= b | ~hit(j, 0);
            rel <= rel | (b & hit(j, K_REL));
            y   <= b & rel & (y | hit(j, K_RDY));
        end
    end

    assign bias_en = b;
    assign rst_int = ~rel;
    assign ready   = y;

    // clk_en follows bias_en through its own kit cell, so that each output pin has a driver.
    sg13g2_buf_1 u_clk_en (
        .X(clk_en),
        .A(b)
    );

    // One cell, so that fast is a glitch-free function of two flip-flop outputs.
    sg13g2_nor2_1 u_fast (
        .Y(fast),
        .A(rst_int),
        .B(ready)
    );

endmodule
