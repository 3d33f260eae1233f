`timescale 1ns / 1ps

// CTLE choice by the data samplers' error-free offset spans, and the lock attempts
// before it. During lock we try one CTLE code after another until a settled attempt
// shows a clean, synchronised checker with enough early and late activity. The search
// then visits every code, scans each sampler's offset outward from 0 to the first
// errors on both sides with the other sampler at its centre, and keeps a running best:
// the first code whose narrower span is widest, or the middle of the longest run of
// codes saturated at the DAC's limit, whose centres are always 0.
module vertical_search #(
    parameter int LIMIT = 20,
    parameter int CODE_SETTLE_CYCLES = 8,
    parameter int DISCARD_CYCLES = 16,
    parameter int COUNT_WORDS = 8,
    parameter int TAIL_CYCLES = 2,
    parameter int LOCK_SETTLE_CYCLES = 128,
    parameter int LOCK_OBSERVE_CYCLES = 128,
    parameter int LOCK_ACTIVITY = 13
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        lock_start,
    input  logic        search_start,
    input  logic [3:0]  ctle_initial,
    input  logic [7:0]  words,
    input  logic [7:0]  errored,
    input  logic        lock_ready,
    input  logic        activity,
    output logic        drive_ctle,
    output logic        drive_offsets,
    output logic [3:0]  ctle,
    output logic [5:0]  offset_i,
    output logic [5:0]  offset_ib,
    output logic        freeze,
    output logic        locked,
    output logic        lock_failed,
    output logic        search_done,
    output logic [4:0]  lock_attempts,
    output logic [5:0]  best_score,
    output logic [3:0]  best_start,
    output logic [4:0]  best_length,
    output logic [5:0]  best_centre_i,
    output logic [5:0]  best_centre_ib,
    output logic [11:0] chosen_span
);

    typedef enum logic [3:0] {
        IDLE, LOCK_SETTLE, LOCK_OBSERVE, CODE_SETTLE, DISCARD, COUNT, TAIL, DECIDE, RANK, FINISH, APPLY
    } state_t;

    // A side that stays clean up to the DAC limit is scored as if it failed one
    // step beyond it, so a saturated span is 2 * LIMIT + 1.
    localparam logic signed [5:0] TOP = 6'(LIMIT);
    localparam logic signed [5:0] BEYOND = 6'(LIMIT + 1);
    localparam logic [5:0] SATURATED = 6'(2 * LIMIT + 1);

    function automatic logic [5:0] sign_magnitude(input logic signed [5:0] value);
        return value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
    endfunction

    state_t state;
    logic [7:0]  timer;
    logic [7:0]  words_start;
    logic [7:0]  errored_start;
    logic [7:0]  activity_count;

    // scan position
    logic [3:0]        code;
    logic              sampler;
    logic              negative;
    logic signed [5:0] offset;
    logic signed [5:0] positive_fail;
    logic signed [5:0] centre_i;
    logic signed [5:0] centre_ib;
    logic              scanning;

    // current code's spans
    logic [5:0] span_i;
    logic [5:0] span_ib;

    // running best
    logic [5:0]        best_span_i;
    logic [5:0]        best_span_ib;
    logic signed [5:0] best_i;
    logic signed [5:0] best_ib;
    logic [4:0]        run_length;
    logic [3:0]        best_code;

    assign scanning      = (state == CODE_SETTLE) || (state == DISCARD) || (state == COUNT) || (state == TAIL)
                        || (state == DECIDE) || (state == RANK);
    assign drive_ctle    = state != IDLE;
    assign drive_offsets = scanning || (state == FINISH) || (state == APPLY);
    assign freeze        = (state == COUNT) || (state == TAIL);
    assign offset_i      = sign_magnitude((scanning && !sampler) ? offset : centre_i);
    assign offset_ib     = sign_magnitude((scanning && sampler) ? offset : centre_ib);
    assign best_centre_i  = sign_magnitude(best_i);
    assign best_centre_ib = sign_magnitude(best_ib);

    // scan step
    logic              failed;
    logic              point_failed;
    logic [5:0]        score_latched;
    logic              finish_sampler;
    logic signed [5:0] finish_positive;
    logic signed [5:0] finish_negative;
    logic signed [6:0] positive_wide;
    logic signed [6:0] negative_wide;
    logic signed [6:0] span_raw;
    logic signed [6:0] centre_sum;
    logic [5:0]        span;
    logic signed [5:0] centre_found;
    logic [5:0]        score;
    logic              saturated;
    logic [4:0]        run_length_next;

    assign failed    = errored != errored_start;
    assign best_code = best_start + 4'((best_length - 5'd1) >> 1);

    always_comb begin
        finish_sampler  = 1'b0;
        finish_positive = positive_fail;
        finish_negative = '0;
        if (!negative) begin
            if (point_failed && offset == 6'sd0) begin
                finish_sampler  = 1'b1;
                finish_positive = '0;
            end
        end else if (point_failed || offset == -TOP) begin
            finish_sampler  = 1'b1;
            finish_negative = point_failed ? offset : -BEYOND;
        end
    end

    // A failure at zero gives -1 here, which counts as an empty span.
    assign positive_wide = {finish_positive[5], finish_positive};
    assign negative_wide = {finish_negative[5], finish_negative};
    assign span_raw      = positive_wide - negative_wide - 7'sd1;
    assign span          = span_raw > 7'sd0 ? 6'(span_raw) : 6'd0;
    assign centre_sum    = positive_wide + negative_wide;
    assign centre_found  = 6'(centre_sum >>> 1);

    assign score           = span < span_i ? span : span_i;
    assign saturated       = score_latched == SATURATED;
    assign run_length_next = saturated ? run_length + 1'b1 : 5'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            words_start    <= '0;
            errored_start  <= '0;
            activity_count <= '0;
            code           <= '0;
            sampler        <= 1'b0;
            negative       <= 1'b0;
            offset         <= '0;
            positive_fail  <= '0;
            point_failed   <= 1'b0;
            score_latched  <= '0;
            centre_i       <= '0;
            centre_ib      <= '0;
            ctle           <= '0;
            locked         <= 1'b0;
            lock_failed    <= 1'b0;
            search_done    <= 1'b0;
            lock_attempts  <= '0;
            span_i         <= '0;
            span_ib        <= '0;
            best_score     <= '0;
            best_start     <= '0;
            best_length    <= '0;
            best_span_i    <= '0;
            best_span_ib   <= '0;
            best_i         <= '0;
            best_ib        <= '0;
            run_length     <= '0;
            chosen_span    <= '0;
        end else begin
            locked      <= 1'b0;
            lock_failed <= 1'b0;
            search_done <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else if (lock_start) begin
                state         <= LOCK_SETTLE;
                timer         <= 8'(LOCK_SETTLE_CYCLES);
                ctle          <= ctle_initial;
                lock_attempts <= 5'd1;
            end else if (search_start) begin
                state       <= CODE_SETTLE;
                timer       <= 8'(CODE_SETTLE_CYCLES);
                code        <= '0;
                ctle        <= '0;
                sampler     <= 1'b0;
                negative    <= 1'b0;
                offset      <= '0;
                centre_i    <= '0;
                centre_ib   <= '0;
                best_score  <= '0;
                best_start  <= '0;
                best_length <= '0;
                run_length  <= '0;
            end else begin
                case (state)
                    IDLE: ;

                    // lock attempts
                    LOCK_SETTLE: begin
                        timer <= timer - 1'b1;
                        if (timer == 8'd1) begin
                            state          <= LOCK_OBSERVE;
                            timer          <= 8'(LOCK_OBSERVE_CYCLES);
                            errored_start  <= errored;
                            activity_count <= '0;
                        end
                    end

                    LOCK_OBSERVE: begin
                        timer          <= timer - 1'b1;
                        activity_count <= activity_count + {7'd0, activity};
                        if (failed || timer == 8'd1) begin
                            if (!failed && lock_ready && activity_count + {7'd0, activity} >= 8'(LOCK_ACTIVITY)) begin
                                state  <= IDLE;
                                locked <= 1'b1;
                            end else if (lock_attempts == 5'd16) begin
                                state       <= IDLE;
                                lock_failed <= 1'b1;
                            end else begin
                                state         <= LOCK_SETTLE;
                                timer         <= 8'(LOCK_SETTLE_CYCLES);
                                ctle          <= ctle + 1'b1;
                                lock_attempts <= lock_attempts + 1'b1;
                            end
                        end
                    end

                    // live settling after a CTLE change
                    CODE_SETTLE: begin
                        timer <= timer - 1'b1;
                        if (timer == 8'd1) begin
                            state <= DISCARD;
                            timer <= 8'(DISCARD_CYCLES);
                        end
                    end

                    // words from before the last offset step drain out
                    DISCARD: begin
                        timer <= timer - 1'b1;
                        if (timer == 8'd1) begin
                            state         <= COUNT;
                            words_start   <= words;
                            errored_start <= errored;
                        end
                    end

                    COUNT: begin
                        if (words - words_start >= 8'(COUNT_WORDS)) begin
                            state <= TAIL;
                            timer <= 8'(TAIL_CYCLES);
                        end
                    end

                    // The errored-word count crosses on its own synchroniser, so we wait
                    // a little longer for the last counted word's verdict.
                    TAIL: begin
                        timer <= timer - 1'b1;
                        if (timer == 8'd1) begin
                            state        <= DECIDE;
                            point_failed <= failed;
                        end
                    end

                    DECIDE: begin
                        state <= DISCARD;
                        timer <= 8'(DISCARD_CYCLES);

                        if (finish_sampler) begin
                            if (!sampler) begin
                                span_i <= span;
                                if (span != 6'd0) begin
                                    centre_i <= centre_found;
                                end
                                sampler  <= 1'b1;
                                negative <= 1'b0;
                                offset   <= '0;
                            end else begin
                                span_ib <= span;
                                if (span != 6'd0) begin
                                    centre_ib <= centre_found;
                                end
                                score_latched <= score;
                                state         <= RANK;
                            end
                        end else if (!negative) begin
                            if (point_failed || offset == TOP) begin
                                positive_fail <= point_failed ? offset : BEYOND;
                                negative      <= 1'b1;
                                offset        <= '0;
                            end else begin
                                offset <= offset + 6'sd1;
                            end
                        end else begin
                            offset <= offset - 6'sd1;
                        end
                    end

                    // A wider code starts a new best. A saturated code extends its run,
                    // which takes over once it is longer than the best run so far.
                    RANK: begin
                        run_length <= run_length_next;
                        if (code == 4'd0 || score_latched > best_score
                            || (saturated && run_length_next > best_length)) begin
                            best_score   <= score_latched;
                            best_start   <= saturated ? code - 4'(run_length_next - 5'd1) : code;
                            best_length  <= saturated ? run_length_next : 5'd1;
                            best_span_i  <= span_i;
                            best_span_ib <= span_ib;
                            best_i       <= centre_i;
                            best_ib      <= centre_ib;
                        end

                        if (code == 4'd15) begin
                            state <= FINISH;
                        end else begin
                            state    <= CODE_SETTLE;
                            timer    <= 8'(CODE_SETTLE_CYCLES);
                            code     <= code + 1'b1;
                            ctle     <= code + 1'b1;
                            sampler  <= 1'b0;
                            negative <= 1'b0;
                            offset   <= '0;
                        end
                    end

                    FINISH: begin
                        state       <= APPLY;
                        ctle        <= best_code;
                        centre_i    <= best_i;
                        centre_ib   <= best_ib;
                        chosen_span <= {best_span_ib, best_span_i};
                    end

                    APPLY: begin
                        state       <= IDLE;
                        search_done <= 1'b1;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
