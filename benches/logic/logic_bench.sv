// ---------------------------------------------------------------------------
// logic_bench.sv  Self-checking testbench of the conversion logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

    // -----------------------------------------------------------------------
    // Timing and plan sizes
    // -----------------------------------------------------------------------

    localparam real Period       = 65.1;
    localparam real ClockRise    = 32.5;
    localparam real ClockFall    = 64.4;
    localparam real OddBlank     = 31.0;   // odd comparators and flash go unknown
    localparam real OddSample    = 31.6;   // p1e falls
    localparam real OddDecide    = 33.0;   // odd comparators and flash valid
    localparam real EvenBlank    = 63.5;
    localparam real EvenSample   = 64.1;   // p2e falls
    localparam real EvenDecide   = 65.5;
    localparam real ForcePath    = 0.5;    // force outputs to the sub-ADC mux
    localparam real CheckTime    = 20.0;
    localparam int  Latency      = 5;      // sample n is checked in period n + 5
    localparam int  MaxSamples   = 8192;
    localparam int  Levels       = 32;     // stage-1 force levels a pattern
    localparam int  SweepSteps   = 74;     // update times swept over one period

    // Stage-1 force patterns, in the order they are run
    localparam int PatternZero    = 0;     // 01
    localparam int PatternPlus    = 1;     // 11
    localparam int PatternMinus   = 2;     // 00
    localparam int PatternIllegal = 3;     // 10

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n;
    wire  [18:0] code;
    logic        scan_clk = 1'b0;
    logic        scan_in = 1'b0;
    logic        scan_update = 1'b0;
    logic [9:0]  dout;
    logic [8:0]  backend;
    logic        forced;
    logic [7:0]  force_en;
    logic [15:0] force_code;

    bamvik_logic dut (.*);

    // -----------------------------------------------------------------------
    // Sample plan and records
    // -----------------------------------------------------------------------

    real sample_x        [0:MaxSamples-1];
    int  sample_illegal  [0:MaxSamples-1];  // stages (bit k-1) that give 10
    int  sample_flash    [0:MaxSamples-1];  // flash pattern {f2, f1, f0}, or -1
    bit  sample_checked  [0:MaxSamples-1];
    int  sample_pattern  [0:MaxSamples-1];  // stage-1 force pattern, or -1
    int  sample_level    [0:MaxSamples-1];  // force level index, or -1

    real residue         [0:MaxSamples-1];
    logic [1:0] stage_code [0:MaxSamples-1][1:8];
    logic [2:0] flash_code [0:MaxSamples-1];
    int  analog_forced   [0:MaxSamples-1];  // stages whose decision was forced
    int  tagged_stages   [0:MaxSamples-1];  // stages whose force_en was set at capture

    int  backend_seen    [0:3][0:Levels-1];
    bit  backend_valid   [0:3][0:Levels-1];

    int  samples = 0;
    int  periods = 0;
    int  failures = 0;
    int  edge_points = 0;
    int  holds_watched = 0;
    int  hold_changes = 0;
    logic [23:0] force_model = '0;          // scan_update register
    logic [23:0] stage_force_model = '0;    // force outputs, loaded per stage

    // -----------------------------------------------------------------------
    // Reference arithmetic
    // -----------------------------------------------------------------------

    function automatic int decision_value(input logic [1:0] pair);
        if (pair === 2'b11) return 1;
        if (pair === 2'b00) return -1;
        return 0;
    endfunction

    function automatic int ones(input logic [2:0] bits);
        return int'(bits[0]) + int'(bits[1]) + int'(bits[2]);
    endfunction

    function automatic logic [1:0] ideal_pair(input real r);
        if (r > 0.25)  return 2'b11;
        if (r < -0.25) return 2'b00;
        return 2'b01;
    endfunction

    function automatic logic [2:0] ideal_flash(input real r);
        return {r > 0.5, r > 0.0, r > -0.5};
    endfunction

    // Stage codes of an ideal converter, packed {flash, stage 8 .. stage 1}
    function automatic logic [18:0] ideal_codes(input real x);
        logic [18:0] packed_codes;
        real r;
        r = x;
        for (int k = 1; k <= 8; k++) begin
            packed_codes[2*k-1 -: 2] = ideal_pair(r);
            r = 2.0 * r - decision_value(packed_codes[2*k-1 -: 2]);
        end
        packed_codes[18:16] = ideal_flash(r);
        return packed_codes;
    endfunction

    function automatic int ideal_code(input real x);
        int n;
        n = $floor((x + 1.0) * 512.0);
        if (n < 0)    n = 0;
        if (n > 1023) n = 1023;
        return n;
    endfunction

    function automatic real code_centre(input real n);
        return (n + 0.5) / 512.0 - 1.0;
    endfunction

    // -----------------------------------------------------------------------
    // Plan building
    // -----------------------------------------------------------------------

    function automatic void add_sample(input real x, input bit checked);
        if (samples == MaxSamples) $fatal(1, "sample plan longer than %0d", MaxSamples);
        sample_x[samples]       = x;
        sample_illegal[samples] = 0;
        sample_flash[samples]   = -1;
        sample_checked[samples] = checked;
        sample_pattern[samples] = -1;
        sample_level[samples]   = -1;
        samples++;
    endfunction

    // Filler centres in a scrambled order, so a misaligned stage shows
    function automatic void add_fillers(input int count, input int seed);
        for (int i = 0; i < count; i++) add_sample(code_centre((seed + 397 * i) % 1024), 1'b1);
    endfunction

    // -----------------------------------------------------------------------
    // Clock (analog p2, buffered)
    // -----------------------------------------------------------------------

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    int rise_count = 0;
    int fall_count = 0;

    initial begin
        wait (periods > 0);
        for (int m = 0; m < periods; m++) begin
            wait_until(m * Period + ClockRise);
            clk = 1'b1;
            wait_until(m * Period + ClockFall);
            clk = 1'b0;
        end
    end

    // -----------------------------------------------------------------------
    // Pipeline model
    // -----------------------------------------------------------------------

    // The sub-ADC has no force latch: its mux passes the logic's force
    // outputs, after ForcePath, in place of the comparator output latches.
    logic [2:0]  flash_bits = 'x;
    logic [15:0] comparator_bits = 'x;
    logic [23:0] force_seen = 'x;
    wire  [15:0] stage_bits;

    assign code = {flash_bits, stage_bits};

    always @(force_en, force_code) force_seen <= #ForcePath {force_en, force_code};

    for (genvar k = 1; k <= 8; k++) begin : subadc
        assign stage_bits[2*k-1 -: 2] = force_seen[16+k-1] ? force_seen[2*k-1 -: 2] : comparator_bits[2*k-1 -: 2];
    end

    // Decision of stage k for sample n, with the force bits at its mux when
    // it samples
    logic [1:0] hold_pair [1:8];
    bit         holding   [1:8];

    task automatic decide_stage(input int k, input int n, input logic [23:0] seen);
        logic [1:0] pair, comparator;
        if (n < 0 || n >= samples) return;
        if (k == 1) residue[n] = sample_x[n];
        comparator = sample_illegal[n] & (1 << (k - 1)) ? 2'b10 : ideal_pair(residue[n]);
        if (seen[16+k-1] === 1'b1) begin
            pair = seen[2*k-1 -: 2];
            analog_forced[n] |= 1 << (k - 1);
        end else if (seen[16+k-1] !== 1'b0) begin
            pair = 2'bxx;
            fail($sformatf("sample %0d: force_en of stage %0d unknown at its decision", n, k));
        end else begin
            pair = comparator;
        end
        stage_code[n][k] = pair;
        comparator_bits[2*k-1 -: 2] = comparator;
        residue[n] = 2.0 * residue[n] - decision_value(pair);
        hold_pair[k] = pair;
        holding[k] = 1'b1;
        holds_watched++;
    endtask

    task automatic decide_flash(input int n);
        logic [2:0] bits;
        if (n < 0 || n >= samples) return;
        bits = sample_flash[n] >= 0 ? 3'(sample_flash[n]) : ideal_flash(residue[n]);
        flash_code[n] = bits;
        flash_bits = bits;
    endtask

    // Each comparator pair holds its decision one period. The bench blanks
    // it to X for 2 ns around every decision, so a capture on the wrong clock
    // edge reads X.
    initial begin
        logic [23:0] odd_seen, even_seen;
        wait (periods > 0);
        for (int m = 0; m < periods; m++) begin
            wait_until(m * Period + OddBlank);
            for (int k = 1; k <= 7; k += 2) comparator_bits[2*k-1 -: 2] = 2'bxx;
            flash_bits = 3'bxxx;
            wait_until(m * Period + OddSample);
            odd_seen = force_seen;
            wait_until(m * Period + OddDecide);
            for (int k = 1; k <= 7; k += 2) decide_stage(k, m - (k - 1) / 2, odd_seen);
            decide_flash(m - 4);

            wait_until(m * Period + EvenBlank);
            for (int k = 2; k <= 8; k += 2) comparator_bits[2*k-1 -: 2] = 2'bxx;
            wait_until(m * Period + EvenSample);
            even_seen = force_seen;
            wait_until(m * Period + EvenDecide);
            for (int k = 2; k <= 8; k += 2) decide_stage(k, m - (k - 2) / 2, even_seen);
        end
    end

    // A stage's code must not move from its decision until the logic takes
    // it at the end of the hold.
    always @(stage_bits) begin
        for (int k = 1; k <= 8; k++) begin
            if (holding[k] && stage_bits[2*k-1 -: 2] !== hold_pair[k]) begin
                hold_changes++;
                fail($sformatf("stage %0d: code %b inside its hold, decided %b at %0.3f ns",
                               k, stage_bits[2*k-1 -: 2], hold_pair[k], $realtime));
            end
        end
    end

    // -----------------------------------------------------------------------
    // Expected forced tag
    // -----------------------------------------------------------------------

    // A word is tagged when force_en of any stage was set at the edge that
    // took that stage's code. The same edge then loads that stage's force
    // outputs and ends its hold.
    task automatic tag_capture(input int k, input int n);
        if (n >= 0 && n < samples && stage_force_model[16+k-1]) tagged_stages[n] |= 1 << (k - 1);
    endtask

    task automatic load_stage_model(input int k);
        stage_force_model[16+k-1]     = force_model[16+k-1];
        stage_force_model[2*k-1 -: 2] = force_model[2*k-1 -: 2];
        holding[k] = 1'b0;
    endtask

    always @(negedge clk) begin
        for (int k = 1; k <= 7; k += 2) begin
            tag_capture(k, fall_count - (k - 1) / 2);
            load_stage_model(k);
        end
        fall_count++;
    end

    always @(posedge clk) begin
        for (int k = 2; k <= 8; k += 2) begin
            tag_capture(k, rise_count - k / 2);
            load_stage_model(k);
        end
        rise_count++;
    end

    // -----------------------------------------------------------------------
    // Output checks
    // -----------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    task automatic check_force_outputs(input string where);
        if ({force_en, force_code} !== stage_force_model)
            fail($sformatf("%s: force_en %b force_code %b, expected %b", where, force_en, force_code, stage_force_model));
    endtask

    task automatic check_sample(input int n);
        int dout_expected, backend_expected, d1;
        string where;
        where = $sformatf("sample %0d (x %0.6f)", n, sample_x[n]);

        backend_expected = 254 + ones(flash_code[n]);
        for (int k = 2; k <= 8; k++) backend_expected += decision_value(stage_code[n][k]) * (1 << (9 - k));
        d1 = decision_value(stage_code[n][1]);
        dout_expected = 510 + 256 * d1 + ones(flash_code[n]);
        for (int k = 2; k <= 8; k++) dout_expected += decision_value(stage_code[n][k]) * (1 << (9 - k));

        if (dout_expected != 256 + 256 * d1 + backend_expected)
            fail($sformatf("%s: reference dout %0d and backend %0d disagree", where, dout_expected, backend_expected));

        // Unforced legal codes must give the ideal transfer
        if (analog_forced[n] == 0 && sample_illegal[n] == 0 && sample_flash[n] < 0
            && dout_expected != ideal_code(sample_x[n]))
            fail($sformatf("%s: reference dout %0d, ideal code %0d", where, dout_expected, ideal_code(sample_x[n])));

        if (dout !== 10'(dout_expected))
            fail($sformatf("%s: dout %b, expected %0d", where, dout, dout_expected));
        if (backend !== 9'(backend_expected))
            fail($sformatf("%s: backend %b, expected %0d", where, backend, backend_expected));
        if (tagged_stages[n] != analog_forced[n])
            fail($sformatf("%s: stages %b tagged, %b forced at their decisions", where,
                           8'(tagged_stages[n]), 8'(analog_forced[n])));
        if (forced !== (tagged_stages[n] != 0))
            fail($sformatf("%s: forced %b, expected %b", where, forced, tagged_stages[n] != 0));
        check_force_outputs(where);

        if (sample_level[n] >= 0) begin
            backend_seen[sample_pattern[n]][sample_level[n]]  = backend;
            backend_valid[sample_pattern[n]][sample_level[n]] = 1'b1;
        end
    endtask

    initial begin
        wait (periods > 0);
        for (int m = 0; m < periods; m++) begin
            wait_until(m * Period + CheckTime);
            if (m - Latency >= 0 && m - Latency < samples && sample_checked[m - Latency])
                check_sample(m - Latency);
        end
    end

    // -----------------------------------------------------------------------
    // Scan port
    // -----------------------------------------------------------------------

    function automatic logic [23:0] force_word(input logic [7:0] enable, input logic [15:0] pairs);
        return {enable, pairs};
    endfunction

    // Shift a word MSB first on a 40 ns scan clock, free of clk
    task automatic scan_shift(input logic [23:0] word);
        for (int i = 23; i >= 0; i--) begin
            scan_in = word[i];
            #17.3 scan_clk = 1'b1;
            #20.0 scan_clk = 1'b0;
            #2.7;
        end
        scan_in = 1'b0;
    endtask

    // Update at a set offset into a period, then hold the model register
    task automatic scan_update_at(input int m, input real offset, input logic [23:0] word);
        wait_until(m * Period + offset);
        scan_update = 1'b1;
        force_model = word;
        #5.0 scan_update = 1'b0;
    endtask

    task automatic load_force(input int m, input real offset, input logic [23:0] word);
        scan_shift(word);
        scan_update_at(m, offset, word);
    endtask

    // Whole nanoseconds over the period, then both sides of every sampling
    // instant and clk edge, kept off the edges themselves
    function automatic real sweep_offset(input int step);
        real fine [0:8];
        fine = '{31.55, 31.65, 32.45, 32.55, 64.05, 64.15, 64.35, 64.45, 65.05};
        return step < 65 ? 0.3 + step : fine[step - 65];
    endfunction

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    int pattern_start [0:3];
    int phase_x_scan;
    int tag_start;
    int sweep_start;
    int phase_reset;
    int reset_period;

    initial begin
        logic [18:0] centre_codes, edge_codes;
        logic [15:0] pattern_pairs [0:3];
        pattern_pairs[PatternZero]    = 16'b01;
        pattern_pairs[PatternPlus]    = 16'b11;
        pattern_pairs[PatternMinus]   = 16'b00;
        pattern_pairs[PatternIllegal] = 16'b10;

        // Start-up, unchecked
        for (int i = 0; i < 4; i++) add_sample(0.0, 1'b0);

        // Every code centre, scrambled; edge points where the codes differ.
        // Every stage threshold of the ideal pipeline falls on a code edge, so
        // a centre stands for its whole code.
        for (int i = 0; i < 1024; i++) begin
            int n;
            n = (i * 397 + 11) % 1024;
            add_sample(code_centre(n), 1'b1);
            centre_codes = ideal_codes(code_centre(n));
            edge_codes = ideal_codes((n + 0.02) / 512.0 - 1.0);
            if (edge_codes !== centre_codes) begin
                add_sample((n + 0.02) / 512.0 - 1.0, 1'b1);
                edge_points++;
            end
            edge_codes = ideal_codes((n + 0.98) / 512.0 - 1.0);
            if (edge_codes !== centre_codes) begin
                add_sample((n + 0.98) / 512.0 - 1.0, 1'b1);
                edge_points++;
            end
        end

        // Over-range to |x| = 1.25, each between two in-range centres
        for (int i = 0; i <= 64; i++) begin
            add_sample(1.0 + 0.25 * i / 64.0, 1'b1);
            add_fillers(1, 31 * i);
            add_sample(-1.0 - 0.25 * i / 64.0, 1'b1);
            add_fillers(1, 31 * i + 500);
        end

        // Illegal 10 on each stage alone, then on every set of stages
        for (int k = 1; k <= 8; k++) begin
            for (int i = 0; i < 32; i++) begin
                add_sample(code_centre((i * 32 + 5 * k) % 1024), 1'b1);
                sample_illegal[samples-1] = 1 << (k - 1);
            end
        end
        for (int set = 1; set < 256; set++) begin
            add_sample(code_centre((set * 149) % 1024), 1'b1);
            sample_illegal[samples-1] = set;
        end

        // Every flash pattern, bubbles included
        for (int pattern = 0; pattern < 8; pattern++) begin
            for (int i = 0; i < 8; i++) begin
                add_sample(code_centre((pattern * 128 + i * 16 + 3) % 1024), 1'b1);
                sample_flash[samples-1] = pattern;
            end
        end

        // Scan load while converting, then stage 1 forced to each pattern.
        // Each block shifts during its first 15 samples and updates in p1 of
        // the 16th, so stage 1 loads the word as the first level samples.
        add_fillers(16, 7);
        for (int p = 0; p < 4; p++) begin
            pattern_start[p] = samples;
            add_fillers(16, 100 * p + 3);
            for (int j = 0; j < Levels; j++) begin
                add_sample(-0.5 + (j + 0.37) / Levels, 1'b1);
                sample_pattern[samples-1] = p;
                sample_level[samples-1]   = j;
            end
            add_fillers(16, 100 * p + 51);
        end

        // Force cleared, then X on scan_in with scan_update low
        phase_x_scan = samples;
        add_fillers(48, 901);

        // Forced tag: stage 8 alone, stage 5 alone, stage 2 with 10, every
        // stage at once; each set then cleared
        tag_start = samples;
        add_fillers(8 * 32, 17);

        // Update time swept over one period, one update a 16-sample block
        sweep_start = samples;
        add_fillers(16 * (SweepSteps + 1), 71);

        // Reset in the middle of a conversion; the samples it cuts are
        // not checked
        phase_reset = samples;
        reset_period = samples + 32;
        add_fillers(64, 333);
        for (int n = reset_period - 5; n <= reset_period + 3; n++) sample_checked[n] = 1'b0;

        periods = samples + Latency + 2;
        $display("samples %0d, edge points that differ from their centre %0d", samples, edge_points);

        // Reset with unknown inputs
        rst_n = 1'b0;
        scan_in = 1'bx;
        #3.0;
        if ({dout, backend, forced, force_en, force_code} !== '0)
            fail($sformatf("reset: outputs %b", {dout, backend, forced, force_en, force_code}));
        scan_in = 1'b0;
        wait_until(2 * Period + 10.0);
        rst_n = 1'b1;

        // Scan load while converting, then the stage-1 patterns
        for (int p = 0; p < 4; p++) begin
            wait_until(pattern_start[p] * Period + 1.0);
            scan_shift(force_word(8'b0000_0001, pattern_pairs[p]));
            scan_update_at(pattern_start[p] + 15, 10.0, force_word(8'b0000_0001, pattern_pairs[p]));
        end

        // Clear, then shift X without an update
        wait_until(phase_x_scan * Period + 1.0);
        load_force(phase_x_scan + 16, 10.0, '0);
        wait_until((phase_x_scan + 18) * Period + 1.0);
        scan_in = 1'bx;
        repeat (30) begin
            #17.3 scan_clk = 1'b1;
            #20.0 scan_clk = 1'b0;
            #2.7;
        end
        scan_in = 1'b0;

        // Forced tag sets, each loaded and cleared at its own offset
        begin
            logic [23:0] tag_words [0:3];
            real tag_offsets [0:3];
            tag_words[0] = force_word(8'b1000_0000, 16'b11 << 14);
            tag_words[1] = force_word(8'b0001_0000, 16'b00 << 8);
            tag_words[2] = force_word(8'b0000_0010, 16'b10 << 2);
            tag_words[3] = force_word(8'b1111_1111, 16'b1110_0100_1110_0100);
            tag_offsets[0] = 48.0;   // p2, after the even load
            tag_offsets[1] = 50.0;   // p2, before the odd load
            tag_offsets[2] = 10.0;   // p1, after the odd load
            tag_offsets[3] = 10.0;
            for (int t = 0; t < 4; t++) begin
                wait_until((tag_start + 64 * t) * Period + 1.0);
                load_force(tag_start + 64 * t + 16, tag_offsets[t], tag_words[t]);
                wait_until((tag_start + 64 * t + 32) * Period + 1.0);
                load_force(tag_start + 64 * t + 48, tag_offsets[t] + 3.1, '0);
            end
        end

        // Force word cycled from none to every stage, to every stage with
        // other pairs, and back to none
        begin
            logic [23:0] sweep_words [0:2];
            sweep_words[0] = force_word(8'b1111_1111, 16'b1001_0011_1001_0011);
            sweep_words[1] = force_word(8'b1111_1111, 16'b0110_1100_0110_1100);
            sweep_words[2] = '0;
            for (int step = 0; step < SweepSteps; step++) begin
                wait_until((sweep_start + 16 * step) * Period + 1.0);
                load_force(sweep_start + 16 * step + 15, sweep_offset(step), sweep_words[step % 3]);
            end
            wait_until((sweep_start + 16 * SweepSteps) * Period + 1.0);
            load_force(sweep_start + 16 * SweepSteps + 15, 10.0, '0);
        end

        // Reset with a force word held, checked as it asserts. The holds in
        // flight are dropped with their samples.
        wait_until(phase_reset * Period + 1.0);
        load_force(phase_reset + 16, 10.0, force_word(8'b0100_0000, 16'b11 << 12));
        wait_until(reset_period * Period + 40.3);
        rst_n = 1'b0;
        force_model = '0;
        stage_force_model = '0;
        for (int k = 1; k <= 8; k++) holding[k] = 1'b0;
        #1.0;
        if ({dout, backend, forced, force_en, force_code} !== '0)
            fail($sformatf("reset during conversion: outputs %b", {dout, backend, forced, force_en, force_code}));
        wait_until((reset_period + 2) * Period + 5.0);
        if ({dout, backend, forced, force_en, force_code} !== '0)
            fail($sformatf("reset held: outputs %b", {dout, backend, forced, force_en, force_code}));
        rst_n = 1'b1;

        // Stage-1 DAC step read from the backend, as in test mode
        wait_until(periods * Period + 1.0);
        for (int j = 0; j < Levels; j++) begin
            real x;
            x = -0.5 + (j + 0.37) / Levels;
            for (int p = 0; p < 4; p++)
                if (!backend_valid[p][j]) fail($sformatf("level %0d: no backend read for pattern %0d", j, p));
            if (backend_seen[PatternIllegal][j] != backend_seen[PatternZero][j])
                fail($sformatf("level %0d: backend %0d with 10, %0d with D 0", j,
                               backend_seen[PatternIllegal][j], backend_seen[PatternZero][j]));
            if (x >= 0.0 && backend_seen[PatternZero][j] - backend_seen[PatternPlus][j] != 256)
                fail($sformatf("level %0d: DAC step %0d for D +1", j,
                               backend_seen[PatternZero][j] - backend_seen[PatternPlus][j]));
            if (x <= 0.0 && backend_seen[PatternMinus][j] - backend_seen[PatternZero][j] != 256)
                fail($sformatf("level %0d: DAC step %0d for D -1", j,
                               backend_seen[PatternMinus][j] - backend_seen[PatternZero][j]));
        end

        // Coverage of the tag and the holds
        begin
            int tagged_words;
            tagged_words = 0;
            for (int n = 0; n < samples; n++) if (tagged_stages[n] != 0) tagged_words++;
            $display("forced words %0d", tagged_words);
            $display("update times swept %0d, holds watched %0d, code changes inside a hold %0d",
                     SweepSteps, holds_watched, hold_changes);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
