// ---------------------------------------------------------------------------
// logic_reset.sv  Reset test of the conversion logic with unknown inputs
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

    localparam real Period = 65.1;

    logic        clk;
    logic        rst_n;
    logic [18:0] code;
    logic        scan_clk;
    logic        scan_in;
    logic        scan_update;
    logic [9:0]  dout;
    logic [8:0]  backend;
    logic        forced;
    logic [7:0]  force_en;
    logic [15:0] force_code;

    bamvik_logic dut (.*);

    int worst = 0;

    // Output bits that are X or Z
    task automatic count_unknown(input string state);
        logic [43:0] outputs;
        int unknown;
        outputs = {force_code, force_en, forced, backend, dout};
        unknown = 0;
        for (int i = 0; i < 44; i++) if ($isunknown(outputs[i])) unknown++;
        $display("%s: %0d unknown output bits", state, unknown);
        if (unknown > worst) worst = unknown;
    endtask

    initial begin
        // Every input unknown, then reset asserted
        {clk, code, scan_clk, scan_in, scan_update} = 'x;
        #5.0 rst_n = 1'b0;
        #1.0 count_unknown("reset asserted, clk unknown");

        // Clock running in reset, data and scan pins unknown
        for (int m = 0; m < 4; m++) begin
            #32.5 clk = 1'b1;
            #31.9 clk = 1'b0;
            #0.7;
        end
        count_unknown("reset held over four clk periods");

        // Release before the next clk edge, inputs still unknown
        #1.0 rst_n = 1'b1;
        #1.0 count_unknown("reset released");

        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
