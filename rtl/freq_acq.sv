`timescale 1ns / 1ps

// Frequency acquisition of the ring against the 125 MHz reference. We count clk_250
// edges over windows of reference cycles (2 edges a cycle on target), first at range 1's
// bottom band and at range 0's top code to choose the range, then in a binary search of
// the band, then once more to pick the nearer of the two bands around the target, and
// last in a binary search of the fine code. A reference outside every band, or a fine code
// ending in the 8 codes at either end, raises cal_fail.
//
// Tracking keeps the range, so the range must hold the ring's 8 GHz code from -40 to
// 105 C whatever the die's temperature at training: range 1 for the slow process, range 0
// for the typical and fast ones. Range 1's bottom band alone cannot tell them apart, as a
// slow die at -40 C with both supplies 5 % high runs it at the same 7.98 GHz as a typical
// die at 105 C with both 5 % low. How far range 0's top runs above range 1's bottom does:
// 11 to 12 % on the slow die at -40 C, 1 to 2 % on the typical die at 105 C. So range 1 is
// taken when its bottom band runs at most 7.6 GHz (RANGE_SLOW_EDGES), and when it runs at
// most 8.2 GHz (RANGE_NEAR_EDGES) on a die that range 0's top shows cold, at least
// RANGE_COLD_NUM over RANGE_COLD_DEN times range 1's bottom.
module freq_acq #(
    parameter int RANGE_SLOW_EDGES = 380,
    parameter int RANGE_NEAR_EDGES = 410,
    parameter int RANGE_COLD_NUM = 17,
    parameter int RANGE_COLD_DEN = 16,
    parameter int BAND_WINDOW = 200,
    parameter int FINE_WINDOW_FIRST = 250,
    parameter int FINE_WINDOW_STEP = 50,
    parameter int GAP = 8,
    parameter int FINE_MARGIN = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clk_250,
    input  logic       rst_250_n,
    input  logic       start,
    input  logic       abort,
    output logic       active,
    output logic       ring_range,
    output logic [4:0] band,
    output logic [5:0] fine,
    output logic       done,
    output logic       cal_fail
);

    // 500 cycles at the fastest ring stay under 2048 edges
    localparam int COUNT_WIDTH = 12;

    typedef enum logic [2:0] {IDLE, WAIT, OPEN, COUNT, DECIDE, FINISH} state_t;
    typedef enum logic [2:0] {RANGE_BOTTOM, RANGE_TOP, SEARCH_BAND, NEAREST_BAND, SEARCH_FINE} phase_t;

    state_t state;
    phase_t phase;

    // edge count
    logic [COUNT_WIDTH-1:0] edges;

    gray_crossing #(.WIDTH(COUNT_WIDTH)) edge_crossing (
        .clk_source        (clk_250),
        .rst_source_n      (rst_250_n),
        .increment         (1'b1),
        .clk_destination   (clk),
        .rst_destination_n (rst_n),
        .count             (edges)
    );

    // window
    logic [9:0]             timer;
    logic [9:0]             window;
    logic [2:0]             fine_trial;
    logic [COUNT_WIDTH-1:0] edges_at_open;
    logic [COUNT_WIDTH-1:0] measured;
    logic [COUNT_WIDTH-1:0] target;
    logic [2:0]             bit_index;
    logic [4:0]             band_kept;
    logic [5:0]             fine_kept;
    logic [COUNT_WIDTH-1:0] count_above;

    // The fine search's windows grow by a step a trial, from bit 5 down to bit 0.
    assign fine_trial = 3'd5 - bit_index;
    assign window     = phase == SEARCH_FINE ? 10'(FINE_WINDOW_FIRST) + 10'(FINE_WINDOW_STEP) * 10'(fine_trial)
                                             : 10'(BAND_WINDOW);
    assign target     = COUNT_WIDTH'({window, 1'b0});

    // decision helpers
    logic                   slow_enough;
    logic [4:0]             band_next;
    logic [5:0]             fine_next;
    logic [COUNT_WIDTH-1:0] below_gap;
    logic [COUNT_WIDTH-1:0] above_gap;

    assign slow_enough = measured <= target;

    // range choice, with range 1's bottom count kept in count_above until the band search
    localparam int PRODUCT_WIDTH = COUNT_WIDTH + 5;

    logic                     range_slow;
    logic                     range_near;
    logic                     range_cold;
    logic [PRODUCT_WIDTH-1:0] top_scaled;
    logic [PRODUCT_WIDTH-1:0] bottom_scaled;

    assign top_scaled    = PRODUCT_WIDTH'(measured) * PRODUCT_WIDTH'(RANGE_COLD_DEN);
    assign bottom_scaled = PRODUCT_WIDTH'(count_above) * PRODUCT_WIDTH'(RANGE_COLD_NUM);
    assign range_slow    = count_above <= COUNT_WIDTH'(RANGE_SLOW_EDGES);
    assign range_near    = count_above <= COUNT_WIDTH'(RANGE_NEAR_EDGES);
    assign range_cold    = top_scaled >= bottom_scaled;
    assign band_next   = slow_enough ? band : band_kept;
    assign fine_next   = slow_enough ? fine : fine_kept;
    assign below_gap   = target - measured;
    assign above_gap   = count_above - target;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            phase         <= RANGE_BOTTOM;
            active        <= 1'b0;
            ring_range    <= 1'b0;
            band          <= '0;
            fine          <= '0;
            done          <= 1'b0;
            cal_fail      <= 1'b0;
            timer         <= '0;
            edges_at_open <= '0;
            measured      <= '0;
            bit_index     <= '0;
            band_kept     <= '0;
            fine_kept     <= '0;
            count_above   <= '0;
        end else begin
            done     <= 1'b0;
            cal_fail <= 1'b0;

            if (abort) begin
                state  <= IDLE;
                active <= 1'b0;
            end else if (start) begin
                state      <= WAIT;
                phase      <= RANGE_BOTTOM;
                active     <= 1'b1;
                ring_range <= 1'b1;
                band       <= 5'd0;
                fine       <= 6'd32;
                timer      <= 10'(GAP);
            end else begin
                case (state)
                    IDLE: ;

                    // ring and counter settle after a code change
                    WAIT: begin
                        if (timer == 10'd1) begin
                            state <= OPEN;
                        end
                        timer <= timer - 1'b1;
                    end

                    OPEN: begin
                        edges_at_open <= edges;
                        timer         <= window;
                        state         <= COUNT;
                    end

                    COUNT: begin
                        if (timer == 10'd1) begin
                            measured <= edges - edges_at_open;
                            state    <= DECIDE;
                        end
                        timer <= timer - 1'b1;
                    end

                    DECIDE: begin
                        state <= WAIT;
                        timer <= 10'(GAP);

                        case (phase)
                            RANGE_BOTTOM: begin
                                count_above <= measured;
                                ring_range  <= 1'b0;
                                band        <= 5'd31;
                                fine        <= 6'd63;
                                phase       <= RANGE_TOP;
                            end

                            RANGE_TOP: begin
                                ring_range <= range_slow || (range_near && range_cold);
                                band       <= 5'd16;
                                fine       <= 6'd32;
                                band_kept  <= 5'd0;
                                bit_index  <= 3'd4;
                                phase      <= SEARCH_BAND;
                            end

                            SEARCH_BAND: begin
                                band_kept <= band_next;
                                if (!slow_enough) begin
                                    count_above <= measured;
                                end
                                if (bit_index == 3'd0) begin
                                    band  <= band_next;
                                    phase <= NEAREST_BAND;
                                end else begin
                                    band      <= band_next | (5'd1 << (bit_index - 3'd1));
                                    bit_index <= bit_index - 1'b1;
                                end
                            end

                            // The last rejected trial is always the band just above the
                            // one kept, so its count is already in count_above.
                            NEAREST_BAND: begin
                                if ((!ring_range && band == 5'd0 && measured > target)
                                    || (ring_range && band == 5'd31 && measured < target)) begin
                                    state    <= IDLE;
                                    active   <= 1'b0;
                                    cal_fail <= 1'b1;
                                end else begin
                                    if (band != 5'd31 && slow_enough && below_gap > above_gap) begin
                                        band <= band + 1'b1;
                                    end
                                    fine      <= 6'd32;
                                    fine_kept <= 6'd0;
                                    bit_index <= 3'd5;
                                    phase     <= SEARCH_FINE;
                                end
                            end

                            SEARCH_FINE: begin
                                fine_kept <= fine_next;
                                if (bit_index == 3'd0) begin
                                    fine  <= fine_next;
                                    state <= FINISH;
                                end else begin
                                    fine      <= fine_next | (6'd1 << (bit_index - 3'd1));
                                    bit_index <= bit_index - 1'b1;
                                end
                            end

                            default: ;
                        endcase
                    end

                    // active for one more cycle, so the final fine code reaches the codes register
                    FINISH: begin
                        state  <= IDLE;
                        active <= 1'b0;
                        if (fine < 6'(FINE_MARGIN) || fine > 6'(63 - FINE_MARGIN)) begin
                            cal_fail <= 1'b1;
                        end else begin
                            done <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
