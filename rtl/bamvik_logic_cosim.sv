// ---------------------------------------------------------------------------
// bamvik_logic_cosim.sv  Single-vector wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input vector and the output vector out[43:0] split at bit 32, which
// keeps the d_cosim node order of a single vector: the first node of each
// list is the MSB, and ports follow in declaration order. The split is there
// because the Icarus shim of ngspice 45 (ivlng) hangs on a port wider than
// 32 bits. Verilator's shim reorders separate ports, so this wrapper is
// for Icarus only.
module bamvik_logic_cosim (
    input  logic [23:0]  in,
    output logic [43:32] out_high,
    output logic [31:0]  out_low
);

    logic [43:0] out;

    assign {out_high, out_low} = out;

    bamvik_logic core (
        .clk         (in[19]),
        .rst_n       (in[20]),
        .code        (in[18:0]),
        .scan_clk    (in[21]),
        .scan_in     (in[22]),
        .scan_update (in[23]),
        .dout        (out[9:0]),
        .backend     (out[18:10]),
        .forced      (out[19]),
        .force_en    (out[27:20]),
        .force_code  (out[43:28])
    );

endmodule
