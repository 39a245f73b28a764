// amaquad_seq_cosim: top of the sequencer's co-simulation view (ngspice d_cosim, Icarus).
//
// Wraps the synthesised netlist build/seq/amaquad_seq.v (kit cells, the kit's Verilog models) in one
// input vector and one output vector: the Icarus shim maps d_cosim's ports to the top module's
// ports by direction and position, and the port order of a module with several scalar ports is not
// kept, so one vector each way fixes the bit order. The shim is big-endian: the first node of a
// d_cosim vector is the vector's most significant bit, so the vectors are declared [0:n] and
// din[k], dout[k] are the k-th nodes of the d_cosim instance.
//   din[0] clk      din[1] pd
//   dout[0] bias_en dout[1] clk_en dout[2] rst_int dout[3] fast dout[4] ready
// The `timescale is needed (without one the outputs never leave 0); it also applies to the Yosys
// netlist, which has none and is compiled after this file.
`timescale 1ns/10ps
module amaquad_seq_cosim (
    input  wire [0:1] din,
    output wire [0:4] dout
);

    amaquad_seq u_seq (
        .clk    (din[0]),
        .pd     (din[1]),
        .bias_en(dout[0]),
        .clk_en (dout[1]),
        .rst_int(dout[2]),
        .fast   (dout[3]),
        .ready  (dout[4])
    );

endmodule
