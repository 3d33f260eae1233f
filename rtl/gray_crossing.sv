`timescale 1ns / 1ps

// Event counter carried from a source clock to a destination clock in Gray code
module gray_crossing #(
    parameter int WIDTH = 16,
    parameter int SOURCE_WIDTH = 4
) (
    input  logic             clk_source,
    input  logic             rst_source_n,
    input  logic             increment,
    input  logic             clk_destination,
    input  logic             rst_destination_n,
    output logic [WIDTH-1:0] count
);

    logic [SOURCE_WIDTH-1:0] binary;
    logic [SOURCE_WIDTH-1:0] binary_next;
    logic [SOURCE_WIDTH-1:0] gray;
    logic [SOURCE_WIDTH-1:0] gray_synced;
    logic [SOURCE_WIDTH-1:0] decoded;
    logic [SOURCE_WIDTH-1:0] decoded_last;
    logic [SOURCE_WIDTH-1:0] step;

    // short source counter
    // The source side counts only a few bits, so it keeps up with the ring at any
    // frequency before lock. It must see fewer than 2^SOURCE_WIDTH events in one
    // destination cycle, and the destination widens the count. The Gray code follows
    // the binary count a cycle later, which leaves one gate between flops on that side.
    assign binary_next = binary + SOURCE_WIDTH'(1);

    always_ff @(posedge clk_source or negedge rst_source_n) begin
        if (!rst_source_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            if (increment) begin
                binary <= binary_next;
            end
            gray <= binary ^ (binary >> 1);
        end
    end

    // crossing
    sync_bit #(.WIDTH(SOURCE_WIDTH)) sync (
        .clk   (clk_destination),
        .rst_n (rst_destination_n),
        .d     (gray),
        .q     (gray_synced)
    );

    // back to binary and widened
    always_comb begin
        for (int i = 0; i < SOURCE_WIDTH; i++) begin
            decoded[i] = ^(gray_synced >> i);
        end
    end

    assign step = decoded - decoded_last;

    always_ff @(posedge clk_destination or negedge rst_destination_n) begin
        if (!rst_destination_n) begin
            decoded_last <= '0;
            count        <= '0;
        end else begin
            decoded_last <= decoded;
            count        <= count + WIDTH'(step);
        end
    end

endmodule
