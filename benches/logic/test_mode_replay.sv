// ---------------------------------------------------------------------------
// test_mode_replay.sv  Conversion logic with its scan tester, on events
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// Each line of +events is "time_ps vector" with the vector in hex as
// {rst_n, clk, code[18:0]}, and each line of +plan is "start_ps word" with
// the scan word in hex as {force_en[7:0], force_code[15:0]}. Every change of
// dout, backend or forced goes to +words as "time_ps dout backend forced",
// and every change of the force outputs to +force as "time_ps word" in the
// layout of the scan word.
module test_mode_replay;

    localparam longint ScanBit = 1000;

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
    string  plan_path;
    string  words_path;
    string  force_path;
    integer events_file;
    integer plan_file;
    integer words_file = 0;
    integer force_file = 0;
    int     events     = 0;
    int     loads      = 0;

    // Output changes
    always @(dout or backend or forced)
        if (words_file != 0)
            $fdisplay(words_file, "%0d %0d %0d %0d", $time, dout, backend, forced);

    always @(force_en or force_code)
        if (force_file != 0)
            $fdisplay(force_file, "%0d %06x", $time, {force_en, force_code});

    // Files
    initial begin
        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("plan=%s", plan_path)
            || !$value$plusargs("words=%s", words_path) || !$value$plusargs("force=%s", force_path)) begin
            $display("test_mode_replay: +events, +plan, +words and +force are needed");
            $fatal(1);
        end
        events_file = $fopen(events_path, "r");
        plan_file   = $fopen(plan_path, "r");
        words_file  = $fopen(words_path, "w");
        force_file  = $fopen(force_path, "w");
        if (events_file == 0 || plan_file == 0 || words_file == 0 || force_file == 0) begin
            $display("test_mode_replay: cannot open its files");
            $fatal(1);
        end
    end

    // Converter events
    longint      at;
    logic [20:0] vector;

    initial begin
        #0;
        while ($fscanf(events_file, "%d %h\n", at, vector) == 2) begin
            if (at < $time) begin
                $display("test_mode_replay: event at %0d ps is before %0d ps", at, $time);
                $fatal(1);
            end
            #(at - $time);
            {rst_n, clk, code} = vector;
            events++;
        end

        #1000;
        $display("replayed_events = %0d", events);
        $display("scan_loads = %0d", loads);
        $fclose(words_file);
        $fclose(force_file);
        $finish;
    end

    // Scan tester
    // The word is shifted MSB first with the data half a bit ahead of the
    // scan clock, then scan_update is pulsed one bit later.
    longint      start;
    logic [23:0] word;

    initial begin
        #0;
        while ($fscanf(plan_file, "%d %h\n", start, word) == 2) begin
            if (start < $time) begin
                $display("test_mode_replay: scan load at %0d ps is in the past", start);
                $fatal(1);
            end
            #(start - $time);
            for (int bit_index = 23; bit_index >= 0; bit_index--) begin
                scan_in = word[bit_index];
                #(ScanBit / 2) scan_clk = 1'b1;
                #(ScanBit / 2) scan_clk = 1'b0;
            end
            #(ScanBit) scan_update = 1'b1;
            #(ScanBit) scan_update = 1'b0;
            loads++;
        end
    end

endmodule
