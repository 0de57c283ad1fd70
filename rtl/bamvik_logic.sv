// ---------------------------------------------------------------------------
// bamvik_logic.sv  Stage code alignment, correction and test mode
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module bamvik_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [18:0] code,
    input  logic        scan_clk,
    input  logic        scan_in,
    input  logic        scan_update,
    output logic [9:0]  dout,
    output logic [8:0]  backend,
    output logic        forced,
    output logic [7:0]  force_en,
    output logic [15:0] force_code
);

    // -----------------------------------------------------------------------
    // Reset
    // -----------------------------------------------------------------------

    // Reset release
    // Asserted at once, released on the second rising clk edge, so that no
    // clk-domain register sees the release near its own edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Scan registers
    // -----------------------------------------------------------------------

    // Scan word, shifted in MSB first: {force_en[7:0], force_code[15:0]}
    // These registers take rst_n without the synchroniser, so scan_clk and
    // scan_update must be low while rst_n rises.
    logic [23:0] scan_shift;
    logic [23:0] force_word;

    always_ff @(posedge scan_clk or negedge rst_n) begin
        if (!rst_n) scan_shift <= '0;
        else        scan_shift <= {scan_shift[22:0], scan_in};
    end

    always_ff @(posedge scan_update or negedge rst_n) begin
        if (!rst_n) force_word <= '0;
        else        force_word <= scan_shift;
    end

    // -----------------------------------------------------------------------
    // Stage capture and alignment
    // -----------------------------------------------------------------------

    // Each stage code is held as the offset digit u = D + 1 (0, 1 or 2),
    // {hi & lo, hi ^ lo}, so the illegal 10 reads as D = 0 like 01.
    // Stage k is taken on its own edge (odd: falling, even: rising) and then
    // delayed (8 - k) / 2 falling edges, which puts every stage of one sample
    // in front of the output register at the falling edge that takes the
    // flash code of that sample.
    //
    // The same edge starts the stage's sampling phase, so it also loads the
    // stage's force bits {force_en, hi, lo} from the scan word. They then
    // hold through the decision and the hold, and the code taken at the next
    // such edge is tagged with the force_en it was decided under. That code
    // is still read before the new bits pass the sub-ADC mux, a hold path
    // through the analog block.
    // force_word crosses from the scan_update domain unsynchronised. An
    // update within setup of a stage's edge can load that stage's bits
    // partly old and partly new, but they are held and tagged as loaded.
    logic [1:0] digit        [1:8];
    logic       stage_forced [1:8];

    for (genvar k = 1; k <= 8; k++) begin : stage
        localparam int Depth = (8 - k) / 2;

        logic [2:0] captured;
        logic [2:0] aligned;
        logic [2:0] held;

        if (k % 2 == 1) begin : odd_edge
            always_ff @(negedge clk or negedge reset_n) begin
                if (!reset_n) begin
                    captured <= '0;
                    held     <= '0;
                end else begin
                    captured <= {held[2], code[2*k-1] & code[2*k-2], code[2*k-1] ^ code[2*k-2]};
                    held     <= {force_word[16+k-1], force_word[2*k-1 -: 2]};
                end
            end
        end else begin : even_edge
            always_ff @(posedge clk or negedge reset_n) begin
                if (!reset_n) begin
                    captured <= '0;
                    held     <= '0;
                end else begin
                    captured <= {held[2], code[2*k-1] & code[2*k-2], code[2*k-1] ^ code[2*k-2]};
                    held     <= {force_word[16+k-1], force_word[2*k-1 -: 2]};
                end
            end
        end

        assign force_en[k-1]          = held[2];
        assign force_code[2*k-1 -: 2] = held[1:0];

        if (Depth == 0) begin : direct
            assign aligned = captured;
        end else begin : delayed
            logic [2:0] line [1:Depth];

            always_ff @(negedge clk or negedge reset_n) begin
                if (!reset_n) begin
                    for (int tap = 1; tap <= Depth; tap++) line[tap] <= '0;
                end else begin
                    line[1] <= captured;
                    for (int tap = 2; tap <= Depth; tap++) line[tap] <= line[tap-1];
                end
            end

            assign aligned = line[Depth];
        end

        assign stage_forced[k] = aligned[2];
        assign digit[k]        = aligned[1:0];
    end

    // -----------------------------------------------------------------------
    // Correction
    // -----------------------------------------------------------------------

    // Overlapping add of the offset digits
    // Sum of u_k * 2^(9-k) plus the flash count is 510 + sum of D_k * 2^(9-k)
    // plus f, and it spans exactly 0 to 1023 (0 to 511 without stage 1), so
    // no saturation is needed.
    logic [1:0] flash_count;
    logic [8:0] backend_sum;
    logic [9:0] dout_sum;
    logic       forced_any;

    // Flash ones counted, so a bubble code still gives a value
    assign flash_count = 2'(code[16]) + 2'(code[17]) + 2'(code[18]);

    always_comb begin
        backend_sum = 9'(flash_count);
        for (int k = 2; k <= 8; k++) begin
            backend_sum = backend_sum + (9'(digit[k]) << (9 - k));
        end
        dout_sum = {digit[1], 8'b0} + 10'(backend_sum);

        forced_any = 1'b0;
        for (int k = 1; k <= 8; k++) begin
            forced_any = forced_any | stage_forced[k];
        end
    end

    // Output register, on the falling edge that takes the flash code
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            dout    <= '0;
            backend <= '0;
            forced  <= 1'b0;
        end else begin
            dout    <= dout_sum;
            backend <= backend_sum;
            forced  <= forced_any;
        end
    end

endmodule
