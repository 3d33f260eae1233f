`timescale 1ns / 1ps

// Bring-up sequence: bias settle with the divider chain in reset, frequency
// acquisition, lock and the vertical search, ending in done or failed. Every step
// has a watchdog, and the step that ran out is kept for the status register. A start
// with the stored profile skips the search: it keeps the profile's CTLE code and offsets,
// and acquires the ring again, since the die may be at another temperature than when the
// profile was stored.
module sequencer #(
    parameter int BIAS_CYCLES = 256,
    parameter int ACQUISITION_LIMIT = 8192,
    parameter int LOCK_LIMIT = 8192,
    parameter int SEARCH_LIMIT = 65536
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        use_profile,
    input  logic        acquisition_done,
    input  logic        acquisition_failed,
    input  logic        lock_done,
    input  logic        lock_failed,
    input  logic        probing,
    input  logic        search_done,
    output logic [2:0]  step,
    output logic        deser_reset,
    output logic        abort,
    output logic        acquisition_start,
    output logic        lock_start,
    output logic        search_start,
    output logic        profile_load,
    output logic        profile_save,
    output logic        cdr_enable,
    output logic        done,
    output logic        timeout,
    output logic        cal_fail,
    output logic        locked,
    output logic [7:0]  timeout_step,
    output logic [15:0] acquisition_cycles
);

    localparam logic [2:0] IDLE        = 3'd0;
    localparam logic [2:0] BIAS        = 3'd1;
    localparam logic [2:0] ACQUISITION = 3'd2;
    localparam logic [2:0] LOCK        = 3'd3;
    localparam logic [2:0] SEARCH      = 3'd4;
    localparam logic [2:0] DONE        = 3'd5;
    localparam logic [2:0] FAILED      = 3'd6;

    logic [16:0] timer;
    logic        profile_run;
    logic        expired;
    logic        counting;

    always_comb begin
        case (step)
            BIAS:        expired = timer >= 17'(BIAS_CYCLES - 1);
            ACQUISITION: expired = timer >= 17'(ACQUISITION_LIMIT - 1);
            LOCK:        expired = timer >= 17'(LOCK_LIMIT - 1);
            SEARCH:      expired = timer >= 17'(SEARCH_LIMIT - 1);
            default:     expired = 1'b0;
        endcase
    end

    assign cdr_enable = (step == LOCK) || (step == SEARCH) || (step == DONE);
    assign counting   = (step == ACQUISITION) || (step == LOCK);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step               <= IDLE;
            timer              <= '0;
            profile_run        <= 1'b0;
            deser_reset        <= 1'b1;
            abort              <= 1'b0;
            acquisition_start  <= 1'b0;
            lock_start         <= 1'b0;
            search_start       <= 1'b0;
            profile_load       <= 1'b0;
            profile_save       <= 1'b0;
            done               <= 1'b0;
            timeout            <= 1'b0;
            cal_fail           <= 1'b0;
            locked             <= 1'b0;
            timeout_step       <= '0;
            acquisition_cycles <= '0;
        end else begin
            abort             <= 1'b0;
            acquisition_start <= 1'b0;
            lock_start        <= 1'b0;
            search_start      <= 1'b0;
            profile_load      <= 1'b0;
            profile_save      <= 1'b0;
            timer             <= timer + 1'b1;

            if (counting && !locked && acquisition_cycles != 16'hffff) begin
                acquisition_cycles <= acquisition_cycles + 1'b1;
            end

            if (start) begin
                step               <= BIAS;
                timer              <= '0;
                profile_run        <= use_profile;
                deser_reset        <= 1'b1;
                abort              <= 1'b1;
                profile_load       <= use_profile;
                done               <= 1'b0;
                timeout            <= 1'b0;
                cal_fail           <= 1'b0;
                locked             <= 1'b0;
                timeout_step       <= '0;
                acquisition_cycles <= '0;
            end else begin
                case (step)
                    IDLE: deser_reset <= 1'b0;

                    BIAS: begin
                        if (expired) begin
                            deser_reset       <= 1'b0;
                            timer             <= '0;
                            step              <= ACQUISITION;
                            acquisition_start <= 1'b1;
                        end
                    end

                    ACQUISITION: begin
                        if (acquisition_failed) begin
                            step     <= FAILED;
                            cal_fail <= 1'b1;
                        end else if (acquisition_done) begin
                            step       <= LOCK;
                            timer      <= '0;
                            lock_start <= 1'b1;
                        end else if (expired) begin
                            step         <= FAILED;
                            timeout      <= 1'b1;
                            timeout_step <= {5'd0, ACQUISITION};
                            abort        <= 1'b1;
                        end
                    end

                    // once locked, the ring tracking's probe runs before the search
                    LOCK: begin
                        if (locked) begin
                            if (!probing) begin
                                timer <= '0;
                                if (profile_run) begin
                                    step <= DONE;
                                    done <= 1'b1;
                                end else begin
                                    step         <= SEARCH;
                                    search_start <= 1'b1;
                                end
                            end else if (expired) begin
                                step         <= FAILED;
                                timeout      <= 1'b1;
                                timeout_step <= {5'd0, LOCK};
                                abort        <= 1'b1;
                            end
                        end else if (lock_done) begin
                            locked <= 1'b1;
                            timer  <= '0;
                        end else if (lock_failed || expired) begin
                            step         <= FAILED;
                            timeout      <= 1'b1;
                            timeout_step <= {5'd0, LOCK};
                            abort        <= 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            step         <= DONE;
                            done         <= 1'b1;
                            profile_save <= 1'b1;
                        end else if (expired) begin
                            step         <= FAILED;
                            timeout      <= 1'b1;
                            timeout_step <= {5'd0, SEARCH};
                            abort        <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
