`timescale 1ns / 1ps

// Ring code tracking after acquisition. The integral path's steps move the fine code, and a
// step past a hop point moves the band by one instead, with the fine code brought back by a
// band's worth of fine codes, so the loop follows the ring over temperature across every band
// of the range. A band is worth 16 to 36 fine codes over process and temperature, so the worth
// is learned: once the integral path has settled after a hop, the fine code shows how far the
// hop was off. A probe right after lock hops away and back, while training can still take the
// errors, and takes the worth from those two hops. Later hops move the estimate halfway to what
// they show, and the integral path steps faster for a while after every hop.
module ring_track #(
    parameter int FINE_LOW = 7,
    parameter int FINE_HIGH = 56,
    parameter int STEP_DEFAULT = 26,
    parameter int STEP_MIN = 12,
    parameter int STEP_MAX = 44,
    parameter int CARRY_EXTRA_EIGHT = 6,
    parameter int CARRY_EXTRA_SIXTEEN = 4,
    parameter int SETTLE_CYCLES = 128,
    parameter int FAST_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       probe,
    input  logic       fine_up,
    input  logic       fine_down,
    input  logic [4:0] band,
    input  logic [5:0] fine,
    output logic       write,
    output logic [4:0] band_next,
    output logic [5:0] fine_next,
    output logic       fast,
    output logic       probing,
    output logic       at_end
);

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);

    // Carries into bands 8, 16 and 24 are worth more fine codes than the others, because
    // DAC bits 3 and 4 are drawn above the sum of the bits below them. Bit 4's excess runs
    // from -5 to +14 codes over process and temperature, and 4 suits the corners where the
    // ring crosses it, near 100 C on the slow process.
    function automatic logic [5:0] carry_extra(input logic [3:0] upper_low);
        if (upper_low == 4'd0) begin
            return 6'(CARRY_EXTRA_SIXTEEN);
        end else if (upper_low[2:0] == 3'd0) begin
            return 6'(CARRY_EXTRA_EIGHT);
        end
        return 6'd0;
    endfunction

    logic [5:0]              step;
    logic [SETTLE_WIDTH-1:0] settle;
    logic                    rising;
    logic [5:0]              origin;
    logic                    probe_back;

    // learning
    // The settled fine code sits a band's worth below the hop's origin after a hop up and
    // above it after a hop down. A step from a hop point has its origin one code past it.
    logic [3:0] settled_upper;
    logic [5:0] settled_extra;
    logic [6:0] measured;
    logic [6:0] estimate;
    logic [5:0] blended;

    assign settled_upper = rising ? band[3:0] : band[3:0] + 4'd1;
    assign settled_extra = carry_extra(settled_upper);

    always_comb begin
        measured = rising ? {1'b0, origin} - {1'b0, fine} : {1'b0, fine} - {1'b0, origin};
        estimate = measured - {1'b0, settled_extra};
        if ($signed(estimate) < $signed(7'(STEP_MIN))) begin
            estimate = 7'(STEP_MIN);
        end else if ($signed(estimate) > $signed(7'(STEP_MAX))) begin
            estimate = 7'(STEP_MAX);
        end
        blended = 6'(({1'b0, step} + estimate + 7'd1) >> 1);
    end

    // hop decision
    // A probe hops up from the upper half of the fine codes and down from the lower half,
    // so that it lands inside them, and its hop back goes the other way. The hop points
    // rest while the probe runs.
    logic       returning;
    logic       probe_up;
    logic       probe_down;
    logic       hop_up;
    logic       hop_down;
    logic [3:0] upper_low;
    logic [5:0] hop_step;

    assign returning   = probing && probe_back && settle == SETTLE_WIDTH'(1);
    assign probe_up    = band != 5'd31 && ((probe && (fine >= 6'd32 || band == 5'd0)) || (returning && !rising));
    assign probe_down  = band != 5'd0 && !probe_up && (probe || (returning && rising));
    assign hop_up      = probe_up || (!probing && fine_up && fine >= 6'(FINE_HIGH) && band != 5'd31);
    assign hop_down    = !hop_up && (probe_down || (!probing && fine_down && fine <= 6'(FINE_LOW) && band != 5'd0));
    assign upper_low   = hop_up ? band[3:0] + 4'd1 : band[3:0];
    // The probe's hop back already takes the worth that its first hop showed.
    assign hop_step    = (returning ? estimate[5:0] : step) + carry_extra(upper_low);
    assign write       = fine_up || fine_down || hop_up || hop_down;

    always_comb begin
        band_next = band;
        fine_next = fine;
        if (hop_up) begin
            band_next = band + 5'd1;
            fine_next = fine > hop_step ? fine - hop_step : 6'd0;
        end else if (hop_down) begin
            band_next = band - 5'd1;
            fine_next = 7'(fine) + 7'(hop_step) < 7'd64 ? fine + hop_step : 6'd63;
        end else if (fine_up && fine != 6'd63) begin
            fine_next = fine + 6'd1;
        end else if (fine_down && fine != 6'd0) begin
            fine_next = fine - 6'd1;
        end
    end

    // the integral path steps faster for the first cycles after a hop
    assign fast = settle > SETTLE_WIDTH'(SETTLE_CYCLES - FAST_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= 6'(STEP_DEFAULT);
            settle     <= '0;
            rising     <= 1'b0;
            origin     <= '0;
            probing    <= 1'b0;
            probe_back <= 1'b0;
            at_end     <= 1'b0;
        end else if (restart) begin
            step       <= 6'(STEP_DEFAULT);
            settle     <= '0;
            probing    <= 1'b0;
            probe_back <= 1'b0;
            at_end     <= 1'b0;
        end else begin
            if (hop_up || hop_down) begin
                settle <= SETTLE_WIDTH'(SETTLE_CYCLES);
                rising <= hop_up;
                if (probe_up || probe_down) begin
                    origin <= fine;
                end else begin
                    origin <= hop_up ? 6'(FINE_HIGH + 1) : 6'(FINE_LOW - 1);
                end
            end else if (settle == SETTLE_WIDTH'(1)) begin
                settle <= '0;
            end else if (settle != '0) begin
                settle <= settle - 1'b1;
            end

            // the probe's first hop takes the estimate whole, later hops halfway
            if (settle == SETTLE_WIDTH'(1)) begin
                step <= probing && probe_back ? estimate[5:0] : blended;
            end

            if (probe) begin
                probing    <= probe_up || probe_down;
                probe_back <= 1'b1;
            end else if (probing && settle == SETTLE_WIDTH'(1)) begin
                probing    <= returning && (probe_up || probe_down);
                probe_back <= 1'b0;
            end

            if ((fine_up && band == 5'd31 && fine == 6'd63) || (fine_down && band == 5'd0 && fine == 6'd0)) begin
                at_end <= 1'b1;
            end
        end
    end

endmodule
