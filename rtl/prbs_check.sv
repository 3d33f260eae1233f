`timescale 1ns / 1ps

// Self-synchronising PRBS7 and PRBS31 checker on the 128-bit word. Each bit is
// predicted from the received bits 6 and 7 (PRBS7) or 28 and 31 (PRBS31) places
// earlier, so no seed is needed and one flipped bit reads as three mismatches.
// All-zero and all-one words satisfy both recurrences, so they count as 128 errors
// and drop sync. Lock readiness needs sync plus 64 error-free words in a row with
// 32 to 96 ones each.
module prbs_check #(
    parameter int SYNC_WORDS = 8,
    parameter int LOSS_MISMATCHES = 16,
    parameter int LOCK_WORDS = 64,
    parameter int ONES_MIN = 32,
    parameter int ONES_MAX = 96
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         clear,
    input  logic         prbs31,
    input  logic [127:0] word,
    input  logic         word_valid,
    output logic         checked,
    output logic         errored,
    output logic         in_sync,
    output logic         lock_ready,
    output logic [31:0]  error_count,
    output logic [31:0]  word_count
);

    localparam int HISTORY = 31;

    // Adder trees, because a chain of increments is too deep for 250 MHz
    function automatic logic [3:0] popcount8(input logic [7:0] bits);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        for (int i = 0; i < 4; i++) begin
            pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i + 1]};
        end
        for (int i = 0; i < 2; i++) begin
            quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i + 1]};
        end
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    function automatic logic [4:0] popcount16(input logic [15:0] bits);
        return {1'b0, popcount8(bits[7:0])} + {1'b0, popcount8(bits[15:8])};
    endfunction

    // prediction
    logic [HISTORY-1:0]   previous;
    logic [HISTORY+127:0] stream;
    logic [127:0]         expected;

    assign stream = {word, previous};

    always_comb begin
        for (int i = 0; i < 128; i++) begin
            if (prbs31) begin
                expected[i] = stream[HISTORY + i - 31] ^ stream[HISTORY + i - 28];
            end else begin
                expected[i] = stream[HISTORY + i - 7] ^ stream[HISTORY + i - 6];
            end
        end
    end

    // stage 1: mismatches, and ones in bytes
    // Stages 1 to 6 run free and their results count only where the valid bits say
    // so, which keeps the word_valid enable off several hundred flops.
    logic [127:0] mismatch_1;
    logic [3:0]   ones_1 [16];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous   <= '0;
            mismatch_1 <= '0;
            for (int part = 0; part < 16; part++) begin
                ones_1[part] <= '0;
            end
        end else begin
            if (word_valid) begin
                previous <= word[127:128-HISTORY];
            end
            mismatch_1 <= expected ^ word;
            for (int part = 0; part < 16; part++) begin
                ones_1[part] <= popcount8(word[8*part +: 8]);
            end
        end
    end

    // stages 2 to 5: one adder level each
    logic [4:0] mismatch_2 [8];
    logic [5:0] mismatch_3 [4];
    logic [6:0] mismatch_4 [2];
    logic [7:0] mismatches_5;
    logic [4:0] ones_2 [8];
    logic [5:0] ones_3 [4];
    logic [6:0] ones_4 [2];
    logic [7:0] ones_5;
    logic [5:1] valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int part = 0; part < 8; part++) begin
                mismatch_2[part] <= '0;
                ones_2[part]     <= '0;
            end
            for (int part = 0; part < 4; part++) begin
                mismatch_3[part] <= '0;
                ones_3[part]     <= '0;
            end
            for (int part = 0; part < 2; part++) begin
                mismatch_4[part] <= '0;
                ones_4[part]     <= '0;
            end
            mismatches_5 <= '0;
            ones_5       <= '0;
            valid        <= '0;
        end else begin
            valid <= {valid[4:1], word_valid};

            for (int part = 0; part < 8; part++) begin
                mismatch_2[part] <= popcount16(mismatch_1[16*part +: 16]);
                ones_2[part]     <= 5'(ones_1[2*part]) + 5'(ones_1[2*part + 1]);
            end

            for (int part = 0; part < 4; part++) begin
                mismatch_3[part] <= 6'(mismatch_2[2*part]) + 6'(mismatch_2[2*part + 1]);
                ones_3[part]     <= 6'(ones_2[2*part]) + 6'(ones_2[2*part + 1]);
            end

            for (int part = 0; part < 2; part++) begin
                mismatch_4[part] <= 7'(mismatch_3[2*part]) + 7'(mismatch_3[2*part + 1]);
                ones_4[part]     <= 7'(ones_3[2*part]) + 7'(ones_3[2*part + 1]);
            end

            mismatches_5 <= 8'(mismatch_4[0]) + 8'(mismatch_4[1]);
            ones_5       <= 8'(ones_4[0]) + 8'(ones_4[1]);
        end
    end

    // stage 6: verdicts
    localparam int CLEAN_WIDTH = $clog2(SYNC_WORDS + 1);
    localparam int GOOD_WIDTH = $clog2(LOCK_WORDS + 1);

    logic                   constant;
    logic                   bad_word;
    logic                   good_word;
    logic                   lost;
    logic [7:0]             word_errors;
    logic                   valid_6;
    logic                   cleared;
    logic [8:0]             error_low_sum;
    logic [8:0]             word_low_sum;
    logic [11:0]            error_middle_next;
    logic [11:0]            error_top_next;
    logic                   error_middle_full;
    logic                   error_top_full;
    logic [11:0]            word_middle_next;
    logic [11:0]            word_top_next;
    logic                   word_middle_full;
    logic                   word_top_full;
    logic [CLEAN_WIDTH-1:0] clean_run;
    logic [GOOD_WIDTH-1:0]  good_run;

    assign constant    = (ones_5 == 8'd0) || (ones_5 == 8'd128);
    assign word_errors = constant ? 8'd128 : mismatches_5;

    // The low byte sums are formed here against counts that already hold the
    // previous word, because words are at least two cycles apart. A sum formed
    // just before a clear is dropped.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bad_word      <= 1'b0;
            good_word     <= 1'b0;
            lost          <= 1'b0;
            valid_6       <= 1'b0;
            cleared       <= 1'b0;
            error_low_sum <= '0;
            word_low_sum  <= '0;
        end else begin
            valid_6       <= valid[5];
            cleared       <= clear;
            bad_word      <= constant || (mismatches_5 != 8'd0);
            good_word     <= !constant && (mismatches_5 == 8'd0)
                             && (ones_5 >= 8'(ONES_MIN)) && (ones_5 <= 8'(ONES_MAX));
            lost          <= constant || (mismatches_5 > 8'(LOSS_MISMATCHES));
            error_low_sum <= {1'b0, error_count[7:0]} + {1'b0, word_errors};
            word_low_sum  <= {1'b0, word_count[7:0]} + 9'd1;
        end
    end

    // stage 7: sync, lock qualification and counters

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            checked     <= 1'b0;
            errored     <= 1'b0;
            in_sync     <= 1'b0;
            lock_ready  <= 1'b0;
            clean_run   <= '0;
            good_run    <= '0;
            error_count <= '0;
            word_count  <= '0;
        end else begin
            checked <= valid_6;
            errored <= valid_6 && bad_word;

            if (valid_6) begin
                // sync
                if (lost) begin
                    in_sync   <= 1'b0;
                    clean_run <= '0;
                end else if (bad_word) begin
                    clean_run <= '0;
                end else if (clean_run == CLEAN_WIDTH'(SYNC_WORDS - 1)) begin
                    in_sync   <= 1'b1;
                    clean_run <= clean_run + 1'b1;
                end else if (clean_run < CLEAN_WIDTH'(SYNC_WORDS)) begin
                    clean_run <= clean_run + 1'b1;
                end

                // lock qualification
                if (!good_word) begin
                    good_run   <= '0;
                    lock_ready <= 1'b0;
                end else begin
                    if (good_run < GOOD_WIDTH'(LOCK_WORDS)) begin
                        good_run <= good_run + 1'b1;
                    end
                    lock_ready <= in_sync && (good_run >= GOOD_WIDTH'(LOCK_WORDS - 1));
                end
            end

            // counters, saturating
            if (clear) begin
                error_count <= '0;
                word_count  <= '0;
            end else if (valid_6 && !cleared) begin
                if (error_low_sum[8] && error_middle_full && error_top_full) begin
                    error_count <= '1;
                end else begin
                    error_count[7:0] <= error_low_sum[7:0];
                    if (error_low_sum[8]) begin
                        error_count[19:8] <= error_middle_next;
                        if (error_middle_full) begin
                            error_count[31:20] <= error_top_next;
                        end
                    end
                end

                if (word_low_sum[8] && word_middle_full && word_top_full) begin
                    word_count <= '1;
                end else begin
                    word_count[7:0] <= word_low_sum[7:0];
                    if (word_low_sum[8]) begin
                        word_count[19:8] <= word_middle_next;
                        if (word_middle_full) begin
                            word_count[31:20] <= word_top_next;
                        end
                    end
                end
            end
        end
    end

    // upper counter parts, one ahead
    // word_valid is high at most one cycle in two, so these are always current
    // when the next word's count is added. They keep the 32-bit carry out of the
    // 250 MHz path.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_middle_next <= 12'd1;
            error_top_next    <= 12'd1;
            error_middle_full <= 1'b0;
            error_top_full    <= 1'b0;
            word_middle_next  <= 12'd1;
            word_top_next     <= 12'd1;
            word_middle_full  <= 1'b0;
            word_top_full     <= 1'b0;
        end else if (clear) begin
            error_middle_next <= 12'd1;
            error_top_next    <= 12'd1;
            error_middle_full <= 1'b0;
            error_top_full    <= 1'b0;
            word_middle_next  <= 12'd1;
            word_top_next     <= 12'd1;
            word_middle_full  <= 1'b0;
            word_top_full     <= 1'b0;
        end else begin
            error_middle_next <= error_count[19:8] + 12'd1;
            error_top_next    <= error_count[31:20] + 12'd1;
            error_middle_full <= &error_count[19:8];
            error_top_full    <= &error_count[31:20];
            word_middle_next  <= word_count[19:8] + 12'd1;
            word_top_next     <= word_count[31:20] + 12'd1;
            word_middle_full  <= &word_count[19:8];
            word_top_full     <= &word_count[31:20];
        end
    end

endmodule
