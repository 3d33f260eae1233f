`timescale 1ns / 1ps

// Saturating 32-bit error and word counts on clk_ref, widened from the checker's short running counts
module check_counts (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        epoch,
    input  logic        held_epoch,
    input  logic [7:0]  words,
    input  logic [11:0] mismatches,
    output logic [31:0] error_count,
    output logic [31:0] word_count
);

    logic [7:0]  words_last;
    logic [11:0] mismatches_last;
    logic [11:0] error_step;
    logic [7:0]  word_step;
    logic [32:0] error_sum;
    logic [32:0] word_sum;

    // The running counts wrap, so only their steps are added. Each is copied often
    // enough that a step never wraps in between.
    assign error_step = mismatches - mismatches_last;
    assign word_step  = words - words_last;
    assign error_sum  = {1'b0, error_count} + {21'd0, error_step};
    assign word_sum   = {1'b0, word_count} + {25'd0, word_step};

    // A clear toggles epoch and restarts the running counts on the clk_250 side. Copies
    // from before it carry the old epoch and are left out, and the first copy after it
    // counts from zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            words_last      <= '0;
            mismatches_last <= '0;
            error_count     <= '0;
            word_count      <= '0;
        end else if (clear) begin
            error_count <= '0;
            word_count  <= '0;
        end else if (held_epoch != epoch) begin
            words_last      <= '0;
            mismatches_last <= '0;
        end else begin
            words_last      <= words;
            mismatches_last <= mismatches;
            error_count     <= error_sum[32] ? '1 : error_sum[31:0];
            word_count      <= word_sum[32] ? '1 : word_sum[31:0];
        end
    end

endmodule
