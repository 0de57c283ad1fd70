// ---------------------------------------------------------------------------
// logic_replay.sv  Conversion logic driven by recorded converter events
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// Each line of +events is "time_ps vector" with the vector in hex as
// {rst_n, clk, code[18:0]}. Every change of dout, backend or forced is
// written to +words as "time_ps dout backend forced".
module logic_replay;

    logic        clk;
    logic        rst_n;
    logic [18:0] code;
    logic        scan_clk    = 1'b0;
    logic        scan_in     = 1'b0;
    logic        scan_update = 1'b0;
    logic [9:0]  dout;
    logic [8:0]  backend;
    logic        forced;
    logic [7:0]  force_en;
    logic [15:0] force_code;

    bamvik_logic dut (.*);

    string  events_path;
    string  words_path;
    integer events_file;
    integer words_file;
    longint at;
    logic [20:0] vector;
    int     count = 0;

    always @(dout or backend or forced)
        if (words_file != 0)
            $fdisplay(words_file, "%0d %0d %0d %0d", $time, dout, backend, forced);

    initial begin
        words_file = 0;
        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("words=%s", words_path)) begin
            $display("logic_replay: +events and +words are needed");
            $fatal(1);
        end
        events_file = $fopen(events_path, "r");
        words_file  = $fopen(words_path, "w");
        if (events_file == 0 || words_file == 0) begin
            $display("logic_replay: cannot open %s or %s", events_path, words_path);
            $fatal(1);
        end

        // Events in time order
        while ($fscanf(events_file, "%d %h\n", at, vector) == 2) begin
            if (at < $time) begin
                $display("logic_replay: event at %0d ps is before %0d ps", at, $time);
                $fatal(1);
            end
            #(at - $time);
            {rst_n, clk, code} = vector;
            count++;
        end

        #1000;
        $display("replayed_events = %0d", count);
        $fclose(words_file);
        $finish;
    end

endmodule
