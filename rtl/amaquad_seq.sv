// amaquad_seq: wake-up sequencer of the amaquad switched-capacitor biquad, in sg13g2_stdcell cells.
// pd = 1 resets every flip-flop asynchronously and closes the clock gate (bias_en = clk_en = 0,
// rst_int = 1, fast = ready = 0). After pd falls, a Johnson counter on the gated 8 MHz clock raises
// bias_en and clk_en, releases rst_int and raises fast N_WAKE edges later, then raises ready and
// drops fast N_SETTLE edges after that, and closes the clock gate. The state table, the timing, the
// parameters and the power-up behaviour are in the amaquad datasheet, section "Sequencer".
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
