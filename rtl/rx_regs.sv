`timescale 1ns / 1ps

// Register block with the live codes and one code profile for each channel
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    // No register stores bits 31 to 28.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] reg_write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] reg_read_data,

    // control
    output logic        start,
    output logic        clear,
    output logic        prbs31,
    output logic        use_profile,

    // status
    input  logic        done,
    input  logic        timeout,
    input  logic        cal_fail,
    input  logic        locked,
    input  logic        in_sync,
    input  logic [2:0]  step,
    input  logic [7:0]  timeout_step,
    input  logic [31:0] error_count,
    input  logic [31:0] word_count,
    input  logic [11:0] chosen_span,
    input  logic [5:0]  best_score,
    input  logic [3:0]  best_start,
    input  logic [4:0]  best_length,
    input  logic [5:0]  best_centre_i,
    input  logic [5:0]  best_centre_ib,
    input  logic [15:0] acquisition_cycles,
    input  logic [4:0]  lock_attempts,

    // code updates from training
    input  logic        frequency_write,
    input  logic        range_in,
    input  logic [4:0]  band_in,
    input  logic [5:0]  fine_in,
    input  logic        track_write,
    input  logic [4:0]  band_track,
    input  logic [5:0]  fine_track,
    input  logic        track_end,
    input  logic        ctle_write,
    input  logic [3:0]  ctle_in,
    input  logic        offsets_write,
    input  logic [5:0]  offset_i_in,
    input  logic [5:0]  offset_ib_in,
    input  logic        profile_load,
    input  logic        profile_save,

    // live codes
    output logic [27:0] codes
);

    localparam logic [3:0] CONTROL         = 4'd0;
    localparam logic [3:0] STATUS          = 4'd1;
    localparam logic [3:0] CODES           = 4'd2;
    localparam logic [3:0] ERROR_COUNT     = 4'd3;
    localparam logic [3:0] WORD_COUNT      = 4'd4;
    localparam logic [3:0] PROFILE_BOARD   = 4'd5;
    localparam logic [3:0] PROFILE_PACKAGE = 4'd6;
    localparam logic [3:0] CLEAR           = 4'd7;
    localparam logic [3:0] SEARCH_SPAN     = 4'd8;
    localparam logic [3:0] SEARCH_BEST     = 4'd10;
    localparam logic [3:0] ACQUISITION     = 4'd11;

    // range 0, band 16, fine 32, CTLE 8, offsets 0
    localparam logic [27:0] CODES_DEFAULT = {6'd0, 6'd0, 4'd8, 6'd32, 5'd16, 1'b0};

    logic        channel;
    logic [27:0] profile_board;
    logic [27:0] profile_package;
    logic [27:0] codes_next;
    logic [27:0] codes_written;
    logic [5:0]  fine_next;
    logic [3:0]  ctle_next;
    logic [11:0] offsets_next;
    logic [5:0]  band_range_next;

    // live code merge
    // Training updates win over a software write in the same cycle, and a profile
    // load wins over both.
    assign codes_written   = (reg_write && reg_address == CODES) ? reg_write_data[27:0] : codes;
    assign band_range_next = frequency_write ? {band_in, range_in}
                           : track_write     ? {band_track, codes[0]}
                           : codes_written[5:0];
    assign fine_next       = frequency_write ? fine_in : track_write ? fine_track : codes_written[11:6];

    assign ctle_next    = ctle_write ? ctle_in : codes_written[15:12];
    assign offsets_next = offsets_write ? {offset_ib_in, offset_i_in} : codes_written[27:16];

    always_comb begin
        if (profile_load) begin
            codes_next = channel ? profile_package : profile_board;
        end else begin
            codes_next = {offsets_next, ctle_next, fine_next, band_range_next};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start           <= 1'b0;
            clear           <= 1'b0;
            channel         <= 1'b0;
            prbs31          <= 1'b0;
            use_profile     <= 1'b0;
            codes           <= CODES_DEFAULT;
            profile_board   <= CODES_DEFAULT;
            profile_package <= CODES_DEFAULT;
        end else begin
            start <= reg_write && reg_address == CONTROL && reg_write_data[0];
            clear <= reg_write && reg_address == CLEAR && reg_write_data[0];
            codes <= codes_next;

            if (reg_write) begin
                case (reg_address)
                    CONTROL: {use_profile, prbs31, channel} <= reg_write_data[3:1];
                    PROFILE_BOARD:   profile_board   <= reg_write_data[27:0];
                    PROFILE_PACKAGE: profile_package <= reg_write_data[27:0];
                    default: ;
                endcase
            end

            if (profile_save) begin
                if (channel) begin
                    profile_package <= codes;
                end else begin
                    profile_board <= codes;
                end
            end
        end
    end

    // read
    logic [31:0] status_word;
    logic [31:0] span_word;
    logic [31:0] best_word;

    assign status_word = {15'd0, track_end, timeout_step, step, in_sync, locked, cal_fail, timeout, done};
    assign span_word   = {16'd0, 2'd0, chosen_span[11:6], 2'd0, chosen_span[5:0]};
    assign best_word   = {best_centre_ib, best_centre_i, best_start, 3'd0, best_length, 2'd0, best_score};

    always_comb begin
        case (reg_address)
            CONTROL:         reg_read_data = {28'd0, use_profile, prbs31, channel, 1'b0};
            STATUS:          reg_read_data = status_word;
            CODES:           reg_read_data = {4'd0, codes};
            ERROR_COUNT:     reg_read_data = error_count;
            WORD_COUNT:      reg_read_data = word_count;
            PROFILE_BOARD:   reg_read_data = {4'd0, profile_board};
            PROFILE_PACKAGE: reg_read_data = {4'd0, profile_package};
            SEARCH_SPAN:     reg_read_data = span_word;
            SEARCH_BEST:     reg_read_data = best_word;
            ACQUISITION:     reg_read_data = {11'd0, lock_attempts, acquisition_cycles};
            default:         reg_read_data = '0;
        endcase
    end

endmodule
