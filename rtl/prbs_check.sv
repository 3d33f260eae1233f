`timescale 1ns / 1ps

// Self-synchronising PRBS7 and PRBS31 checker on the 128-bit word. Each bit is
// predicted from the received bits 6 and 7 (PRBS7) or 28 and 31 (PRBS31) places
// earlier, so one flipped bit reads as three mismatches. We check one 64-bit half a
// cycle as final_demux shifts it in, and one adder tree counts the half's mismatches,
// or its ones when it has none, which is exactly what lock's ones rule needs.
// All-zero and all-one words count as 128 errors and drop sync.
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
    output logic [7:0]   words,
    output logic [11:0]  mismatches
);

    localparam int HISTORY = 31;

    function automatic logic [2:0] popcount4(input logic [3:0] bits);
        return {2'b0, bits[0]} + {2'b0, bits[1]} + {2'b0, bits[2]} + {2'b0, bits[3]};
    endfunction

    // stage 1: mismatches of the newest half
    // word holds the newest half above the one before it, whose top 31 bits are the
    // history. word_valid marks the half that completes a word.
    logic [HISTORY+63:0] stream;
    logic [63:0]         expected;
    logic [63:0]         mismatch_1;
    logic                dirty_1;
    logic                zero_1;
    logic                one_1;
    logic                second_1;

    assign stream = word[127:64-HISTORY];

    always_comb begin
        for (int i = 0; i < 64; i++) begin
            if (prbs31) begin
                expected[i] = stream[HISTORY + i - 31] ^ stream[HISTORY + i - 28];
            end else begin
                expected[i] = stream[HISTORY + i - 7] ^ stream[HISTORY + i - 6];
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mismatch_1 <= '0;
            dirty_1    <= 1'b0;
            zero_1     <= 1'b0;
            one_1      <= 1'b0;
            second_1   <= 1'b0;
        end else begin
            mismatch_1 <= expected ^ word[127:64];
            dirty_1    <= |(expected ^ word[127:64]);
            zero_1     <= ~|word[127:64];
            one_1      <= &word[127:64];
            second_1   <= word_valid;
        end
    end

    // stages 2 to 4: one adder tree
    // The half has moved to the low bits of word by now. A clean half counts its
    // ones instead of its mismatches, which are known to be zero.
    logic [63:0] counted;
    logic [2:0]  group_2 [16];
    logic [4:0]  part_3 [4];
    logic [6:0]  count_4;
    logic [4:2]  dirty;
    logic [4:2]  zero;
    logic [4:2]  one;
    logic [4:2]  second;

    assign counted = dirty_1 ? mismatch_1 : word[63:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int group = 0; group < 16; group++) begin
                group_2[group] <= '0;
            end
            for (int part = 0; part < 4; part++) begin
                part_3[part] <= '0;
            end
            count_4 <= '0;
            dirty   <= '0;
            zero    <= '0;
            one     <= '0;
            second  <= '0;
        end else begin
            for (int group = 0; group < 16; group++) begin
                group_2[group] <= popcount4(counted[4*group +: 4]);
            end
            for (int part = 0; part < 4; part++) begin
                part_3[part] <= 5'(group_2[4*part]) + 5'(group_2[4*part + 1])
                                + 5'(group_2[4*part + 2]) + 5'(group_2[4*part + 3]);
            end
            count_4 <= 7'(part_3[0]) + 7'(part_3[1]) + 7'(part_3[2]) + 7'(part_3[3]);

            dirty  <= {dirty[3:2], dirty_1};
            zero   <= {zero[3:2], zero_1};
            one    <= {one[3:2], one_1};
            second <= {second[3:2], second_1};
        end
    end

    // stage 5: the two halves of a word
    // When either half has mismatches, a clean half adds nothing, so the sum is the
    // word's mismatches. Otherwise it is the word's ones.
    logic [6:0] first_count;
    logic       first_dirty;
    logic       first_zero;
    logic       first_one;
    logic       any_dirty;
    logic [7:0] sum_5;
    logic       dirty_5;
    logic       constant_5;
    logic       valid_5;

    assign any_dirty = first_dirty || dirty[4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_count <= '0;
            first_dirty <= 1'b0;
            first_zero  <= 1'b0;
            first_one   <= 1'b0;
            sum_5       <= '0;
            dirty_5     <= 1'b0;
            constant_5  <= 1'b0;
            valid_5     <= 1'b0;
        end else begin
            if (!second[4]) begin
                first_count <= count_4;
                first_dirty <= dirty[4];
                first_zero  <= zero[4];
                first_one   <= one[4];
            end
            sum_5      <= 8'((any_dirty && !first_dirty) ? 7'd0 : first_count)
                          + 8'((any_dirty && !dirty[4]) ? 7'd0 : count_4);
            dirty_5    <= any_dirty;
            constant_5 <= (first_zero && zero[4]) || (first_one && one[4]);
            valid_5    <= second[4];
        end
    end

    // stage 6: verdicts, sync, lock qualification and the running counts
    localparam int CLEAN_WIDTH = $clog2(SYNC_WORDS + 1);
    localparam int GOOD_WIDTH = $clog2(LOCK_WORDS + 1);

    logic                   bad_word;
    logic                   good_word;
    logic                   lost;
    logic [7:0]             word_errors;
    logic [CLEAN_WIDTH-1:0] clean_run;
    logic [GOOD_WIDTH-1:0]  good_run;

    assign bad_word    = constant_5 || dirty_5;
    assign good_word   = !bad_word && sum_5 >= 8'(ONES_MIN) && sum_5 <= 8'(ONES_MAX);
    assign lost        = constant_5 || (dirty_5 && sum_5 > 8'(LOSS_MISMATCHES));
    assign word_errors = constant_5 ? 8'd128 : dirty_5 ? sum_5 : 8'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            checked    <= 1'b0;
            errored    <= 1'b0;
            in_sync    <= 1'b0;
            lock_ready <= 1'b0;
            clean_run  <= '0;
            good_run   <= '0;
            words      <= '0;
            mismatches <= '0;
        end else begin
            checked <= valid_5;
            errored <= valid_5 && bad_word;

            // The counts wrap. clk_ref widens them, and a clear restarts them.
            if (clear) begin
                words      <= '0;
                mismatches <= '0;
            end else if (valid_5) begin
                words      <= words + 8'd1;
                mismatches <= mismatches + 12'(word_errors);
            end

            if (valid_5) begin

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
        end
    end

endmodule
