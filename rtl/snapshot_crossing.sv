`timescale 1ns / 1ps

// Multi-bit value copied across clocks by a request and acknowledge handshake
module snapshot_crossing #(
    parameter int WIDTH = 64
) (
    input  logic             clk_source,
    input  logic             rst_source_n,
    input  logic [WIDTH-1:0] value,
    input  logic             clk_destination,
    input  logic             rst_destination_n,
    output logic [WIDTH-1:0] held
);

    logic             request;
    logic             acknowledge;
    logic             request_synced;
    logic             acknowledge_synced;
    logic [WIDTH-1:0] snapshot;

    // source side
    // The snapshot is reloaded only once the last one has been acknowledged,
    // so it is stable whenever the destination copies it.
    always_ff @(posedge clk_source or negedge rst_source_n) begin
        if (!rst_source_n) begin
            request  <= 1'b0;
            snapshot <= '0;
        end else if (acknowledge_synced == request) begin
            request  <= ~request;
            snapshot <= value;
        end
    end

    sync_bit acknowledge_sync (
        .clk   (clk_source),
        .rst_n (rst_source_n),
        .d     (acknowledge),
        .q     (acknowledge_synced)
    );

    // destination side
    sync_bit request_sync (
        .clk   (clk_destination),
        .rst_n (rst_destination_n),
        .d     (request),
        .q     (request_synced)
    );

    always_ff @(posedge clk_destination or negedge rst_destination_n) begin
        if (!rst_destination_n) begin
            acknowledge <= 1'b0;
            held        <= '0;
        end else if (request_synced != acknowledge) begin
            acknowledge <= request_synced;
            held        <= snapshot;
        end
    end

endmodule
