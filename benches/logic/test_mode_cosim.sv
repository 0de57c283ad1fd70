// ---------------------------------------------------------------------------
// test_mode_cosim.sv  Conversion logic with its scan tester, for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The tester shifts each force word of its plan into the scan register and
// pulses scan_update, all inside Icarus, so no scan edge crosses the
// cosimulation bridge. Each line of the plan (+plan:PATH) is "start_ps word"
// with the word in hex as {force_en[7:0], force_code[15:0]}. Every change of
// dout, backend or forced is written to +words:PATH as "time_ps dout backend
// forced". The plusargs take a colon because ngspice reads an equals sign in
// a model string as a parameter. Only the force bits go back to the
// converter: the input vector is {rst_n, clk, code[18:0]} and the output
// vector {force_code, force_en}.
module test_mode_cosim (
    input  logic [20:0] in,
    output logic [23:0] out
);

    localparam realtime ScanBit = 1.0;

    logic        scan_clk    = 1'b0;
    logic        scan_in     = 1'b0;
    logic        scan_update = 1'b0;
    logic [9:0]  dout;
    logic [8:0]  backend;
    logic        forced;
    logic [7:0]  force_en;
    logic [15:0] force_code;

    bamvik_logic core (
        .clk         (in[19]),
        .rst_n       (in[20]),
        .code        (in[18:0]),
        .scan_clk    (scan_clk),
        .scan_in     (scan_in),
        .scan_update (scan_update),
        .dout        (dout),
        .backend     (backend),
        .forced      (forced),
        .force_en    (force_en),
        .force_code  (force_code)
    );

    assign out = {force_code, force_en};

    // Output words
    integer words_file = 0;

    always @(dout or backend or forced)
        if (words_file != 0) begin
            $fdisplay(words_file, "%0d %0d %0d %0d", longint'($realtime * 1000), dout, backend, forced);
            $fflush(words_file);
        end

    // Scan tester
    string       plan_path;
    string       words_path;
    integer      plan_file;
    longint      start;
    logic [23:0] word;

    initial begin
        if (!$value$plusargs("plan:%s", plan_path) || !$value$plusargs("words:%s", words_path)) begin
            $display("test_mode_cosim: +plan and +words are needed");
            $fatal(1);
        end
        plan_file  = $fopen(plan_path, "r");
        words_file = $fopen(words_path, "w");
        if (plan_file == 0 || words_file == 0) begin
            $display("test_mode_cosim: cannot open %s or %s", plan_path, words_path);
            $fatal(1);
        end

        while ($fscanf(plan_file, "%d %h\n", start, word) == 2) begin
            if (start / 1000.0 < $realtime) begin
                $display("test_mode_cosim: scan load at %0d ps is in the past", start);
                $fatal(1);
            end
            #(start / 1000.0 - $realtime);

            // MSB first, data half a bit ahead of the scan clock
            for (int bit_index = 23; bit_index >= 0; bit_index--) begin
                scan_in = word[bit_index];
                #(ScanBit / 2) scan_clk = 1'b1;
                #(ScanBit / 2) scan_clk = 1'b0;
            end
            #(ScanBit) scan_update = 1'b1;
            #(ScanBit) scan_update = 1'b0;
            $fdisplay(words_file, "# loaded %06x at %0d", word, longint'($realtime * 1000));
        end
    end

endmodule
