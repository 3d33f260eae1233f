`timescale 1ns / 1ps

// Integral path of the clock recovery, early and late to fine-code steps
module cdr_integral #(
    parameter int THRESHOLD = 16,
    parameter int FAST_THRESHOLD = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic freeze,
    input  logic fast,
    input  logic early,
    input  logic late,
    output logic fine_up,
    output logic fine_down
);

    localparam int WIDTH = $clog2(THRESHOLD) + 2;

    logic signed [WIDTH-1:0] accumulator;
    logic signed [WIDTH-1:0] sum;
    logic signed [WIDTH-1:0] limit;

    // Right after a band hop the fine code may sit several codes off, which the
    // proportional path alone holds only briefly, so the steps come faster then.
    assign limit = fast ? WIDTH'(FAST_THRESHOLD) : WIDTH'(THRESHOLD);

    // Early means the clock samples ahead of the data centre, so the ring must slow
    // down and the fine code falls.
    always_comb begin
        sum = accumulator;
        if (late && !early) begin
            sum = accumulator + WIDTH'(1);
        end else if (early && !late) begin
            sum = accumulator - WIDTH'(1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            fine_up     <= 1'b0;
            fine_down   <= 1'b0;
        end else begin
            fine_up   <= 1'b0;
            fine_down <= 1'b0;

            if (!enable) begin
                accumulator <= '0;
            end else if (!freeze) begin
                if (sum >= limit) begin
                    fine_up     <= 1'b1;
                    accumulator <= '0;
                end else if (sum <= -limit) begin
                    fine_down   <= 1'b1;
                    accumulator <= '0;
                end else begin
                    accumulator <= sum;
                end
            end
        end
    end

endmodule
