`timescale 1ns / 1ps

// Control logic of the receive slice. The clk_ref side holds the sequencer, frequency
// acquisition, the integral path, the vertical search and the registers, and the
// clk_250 side the final demultiplexer and the PRBS checker. Checker counts come back
// to clk_ref in Gray code or by handshake and are widened there, and early and late
// cross through two flops.
module rx_ctrl (
    input  logic         clk_ref,
    input  logic         rst_n,
    input  logic         clk_250,
    input  logic [63:0]  data_250,
    input  logic         early,
    input  logic         late,
    input  logic         reg_write,
    input  logic [3:0]   reg_address,
    input  logic [31:0]  reg_write_data,
    output logic [31:0]  reg_read_data,
    output logic         ring_range,
    output logic [4:0]   ring_band,
    output logic [5:0]   ring_fine,
    output logic [3:0]   ctle_code,
    output logic [5:0]   offset_i,
    output logic [5:0]   offset_ib,
    output logic         deser_reset,
    output logic [127:0] word,
    output logic         word_valid,
    output logic         done,
    output logic         timeout,
    output logic         cal_fail,
    output logic         locked
);

    // resets
    logic rst_ref_n;
    logic rst_250_n;

    reset_sync reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync reset_250 (.clk(clk_250), .rst_n(rst_n), .rst_sync_n(rst_250_n));

    // registers
    logic        start;
    logic        clear;
    logic        prbs31;
    logic        use_profile;
    logic [27:0] codes;
    logic [2:0]  step;
    logic [7:0]  timeout_step;
    logic [15:0] acquisition_cycles;
    logic [31:0] error_count;
    logic [31:0] word_count;
    logic        in_sync_ref;

    // training
    logic        abort;
    logic        acquisition_start;
    logic        acquisition_active;
    logic        acquisition_done;
    logic        acquisition_failed;
    logic        acquisition_range;
    logic [4:0]  acquisition_band;
    logic [5:0]  acquisition_fine;
    logic        lock_start;
    logic        lock_done;
    logic        lock_failed;
    logic [4:0]  lock_attempts;
    logic        search_start;
    logic        search_done;
    logic        drive_ctle;
    logic        drive_offsets;
    logic [3:0]  search_ctle;
    logic [5:0]  search_offset_i;
    logic [5:0]  search_offset_ib;
    logic        freeze;
    logic [5:0]  best_score;
    logic [3:0]  best_start;
    logic [4:0]  best_length;
    logic [5:0]  best_centre_i;
    logic [5:0]  best_centre_ib;
    logic [11:0] chosen_span;
    logic        profile_load;
    logic        profile_save;
    logic        cdr_enable;
    logic        fine_up;
    logic        fine_down;
    logic        track_write;
    logic [4:0]  band_track;
    logic [5:0]  fine_track;
    logic        track_end;
    logic        track_fast;
    logic        probing;

    // crossings into clk_ref
    logic        early_ref;
    logic        late_ref;
    logic        lock_ready_ref;
    logic [7:0]  words_ref;
    logic [7:0]  errored_ref;

    // clk_250 side
    logic        checked;
    logic        errored;
    logic        in_sync;
    logic        lock_ready;
    logic [7:0]  words_250;
    logic [11:0] mismatches_250;
    logic        prbs31_250;

    assign {offset_ib, offset_i, ctle_code, ring_fine, ring_band, ring_range} = codes;

    sync_bit #(.WIDTH(2)) early_late_sync (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     ({early, late}),
        .q     ({early_ref, late_ref})
    );

    rx_regs registers (
        .clk                (clk_ref),
        .rst_n              (rst_ref_n),
        .reg_write          (reg_write),
        .reg_address        (reg_address),
        .reg_write_data     (reg_write_data),
        .reg_read_data      (reg_read_data),
        .start              (start),
        .clear              (clear),
        .prbs31             (prbs31),
        .use_profile        (use_profile),
        .done               (done),
        .timeout            (timeout),
        .cal_fail           (cal_fail),
        .locked             (locked),
        .in_sync            (in_sync_ref),
        .step               (step),
        .timeout_step       (timeout_step),
        .error_count        (error_count),
        .word_count         (word_count),
        .chosen_span        (chosen_span),
        .best_score         (best_score),
        .best_start         (best_start),
        .best_length        (best_length),
        .best_centre_i      (best_centre_i),
        .best_centre_ib     (best_centre_ib),
        .acquisition_cycles (acquisition_cycles),
        .lock_attempts      (lock_attempts),
        .frequency_write    (acquisition_active),
        .range_in           (acquisition_range),
        .band_in            (acquisition_band),
        .fine_in            (acquisition_fine),
        .track_write        (track_write),
        .band_track         (band_track),
        .fine_track         (fine_track),
        .track_end          (track_end),
        .ctle_write         (drive_ctle),
        .ctle_in            (search_ctle),
        .offsets_write      (drive_offsets),
        .offset_i_in        (search_offset_i),
        .offset_ib_in       (search_offset_ib),
        .profile_load       (profile_load),
        .profile_save       (profile_save),
        .codes              (codes)
    );

    sequencer sequence_control (
        .clk                (clk_ref),
        .rst_n              (rst_ref_n),
        .start              (start),
        .use_profile        (use_profile),
        .acquisition_done   (acquisition_done),
        .acquisition_failed (acquisition_failed),
        .lock_done          (lock_done),
        .lock_failed        (lock_failed),
        .probing            (probing),
        .search_done        (search_done),
        .step               (step),
        .deser_reset        (deser_reset),
        .abort              (abort),
        .acquisition_start  (acquisition_start),
        .lock_start         (lock_start),
        .search_start       (search_start),
        .profile_load       (profile_load),
        .profile_save       (profile_save),
        .cdr_enable         (cdr_enable),
        .done               (done),
        .timeout            (timeout),
        .cal_fail           (cal_fail),
        .locked             (locked),
        .timeout_step       (timeout_step),
        .acquisition_cycles (acquisition_cycles)
    );

    freq_acq acquisition (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .clk_250    (clk_250),
        .rst_250_n  (rst_250_n),
        .start      (acquisition_start),
        .abort      (abort),
        .active     (acquisition_active),
        .ring_range (acquisition_range),
        .band       (acquisition_band),
        .fine       (acquisition_fine),
        .done       (acquisition_done),
        .cal_fail   (acquisition_failed)
    );

    cdr_integral integral (
        .clk       (clk_ref),
        .rst_n     (rst_ref_n),
        .enable    (cdr_enable),
        .freeze    (freeze),
        .fast      (track_fast),
        .early     (early_ref),
        .late      (late_ref),
        .fine_up   (fine_up),
        .fine_down (fine_down)
    );

    ring_track tracking (
        .clk       (clk_ref),
        .rst_n     (rst_ref_n),
        .restart   (start),
        .probe     (lock_done),
        .fine_up   (fine_up),
        .fine_down (fine_down),
        .band      (ring_band),
        .fine      (ring_fine),
        .write     (track_write),
        .band_next (band_track),
        .fine_next (fine_track),
        .fast      (track_fast),
        .probing   (probing),
        .at_end    (track_end)
    );

    vertical_search search (
        .clk           (clk_ref),
        .rst_n         (rst_ref_n),
        .abort         (abort),
        .lock_start    (lock_start),
        .search_start  (search_start),
        .ctle_initial  (codes[15:12]),
        .words         (words_ref),
        .errored       (errored_ref),
        .lock_ready    (lock_ready_ref),
        .activity      (early_ref || late_ref),
        .drive_ctle    (drive_ctle),
        .drive_offsets (drive_offsets),
        .ctle          (search_ctle),
        .offset_i      (search_offset_i),
        .offset_ib     (search_offset_ib),
        .freeze        (freeze),
        .locked        (lock_done),
        .lock_failed   (lock_failed),
        .search_done   (search_done),
        .lock_attempts  (lock_attempts),
        .best_score     (best_score),
        .best_start     (best_start),
        .best_length    (best_length),
        .best_centre_i  (best_centre_i),
        .best_centre_ib (best_centre_ib),
        .chosen_span    (chosen_span)
    );

    // clk_250 side
    logic clear_toggle;
    logic clear_toggle_250;
    logic clear_seen_250;
    logic clear_250;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            clear_toggle <= 1'b0;
        end else if (start || clear) begin
            clear_toggle <= ~clear_toggle;
        end
    end

    sync_bit #(.WIDTH(2)) control_sync (
        .clk   (clk_250),
        .rst_n (rst_250_n),
        .d     ({clear_toggle, prbs31}),
        .q     ({clear_toggle_250, prbs31_250})
    );

    always_ff @(posedge clk_250 or negedge rst_250_n) begin
        if (!rst_250_n) begin
            clear_seen_250 <= 1'b0;
        end else begin
            clear_seen_250 <= clear_toggle_250;
        end
    end

    assign clear_250 = clear_toggle_250 != clear_seen_250;

    final_demux demux (
        .clk_250    (clk_250),
        .rst_n      (rst_250_n),
        .data_250   (data_250),
        .word       (word),
        .word_valid (word_valid)
    );

    prbs_check pattern_check (
        .clk         (clk_250),
        .rst_n       (rst_250_n),
        .clear       (clear_250),
        .prbs31      (prbs31_250),
        .word        (word),
        .word_valid  (word_valid),
        .checked     (checked),
        .errored     (errored),
        .in_sync     (in_sync),
        .lock_ready  (lock_ready),
        .words       (words_250),
        .mismatches  (mismatches_250)
    );

    // back to clk_ref
    sync_bit #(.WIDTH(2)) status_sync (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     ({in_sync, lock_ready}),
        .q     ({in_sync_ref, lock_ready_ref})
    );

    gray_crossing #(.WIDTH(8)) words_crossing (
        .clk_source        (clk_250),
        .rst_source_n      (rst_250_n),
        .increment         (checked),
        .clk_destination   (clk_ref),
        .rst_destination_n (rst_ref_n),
        .count             (words_ref)
    );

    gray_crossing #(.WIDTH(8)) errored_crossing (
        .clk_source        (clk_250),
        .rst_source_n      (rst_250_n),
        .increment         (checked && errored),
        .clk_destination   (clk_ref),
        .rst_destination_n (rst_ref_n),
        .count             (errored_ref)
    );

    // The running counts jump by up to 128 a word, so they cross by handshake with
    // the clear epoch that they belong to.
    logic [20:0] counts_ref;

    snapshot_crossing #(.WIDTH(21)) counts_crossing (
        .clk_source        (clk_250),
        .rst_source_n      (rst_250_n),
        .value             ({clear_seen_250, words_250, mismatches_250}),
        .clk_destination   (clk_ref),
        .rst_destination_n (rst_ref_n),
        .held              (counts_ref)
    );

    check_counts counts (
        .clk         (clk_ref),
        .rst_n       (rst_ref_n),
        .clear       (start || clear),
        .epoch       (clear_toggle),
        .held_epoch  (counts_ref[20]),
        .words       (counts_ref[19:12]),
        .mismatches  (counts_ref[11:0]),
        .error_count (error_count),
        .word_count  (word_count)
    );

endmodule
