`timescale 1ns / 1ps

// Last 1:2 of the deserialiser, 64 bits at 250 MHz to 128 bits at 125 MHz.
// The lane hands over each 4 GBd period in the order branch 1, 0, 3, 2, so bit m of
// every branch is placed in UI slots 4m to 4m+3 in that order. The halves move through
// a two-stage shift register, the newest in the upper bits, and every second cycle the
// pair is a word with the earlier half in the low bits.
module final_demux (
    input  logic         clk_250,
    input  logic         rst_n,
    input  logic [63:0]  data_250,
    output logic [127:0] word,
    output logic         word_valid
);

    logic [63:0] ordered;
    logic [63:0] newest;
    logic [63:0] older;
    logic        second;

    // stream order
    always_comb begin
        for (int m = 0; m < 16; m++) begin
            ordered[4*m]     = data_250[16 + m];
            ordered[4*m + 1] = data_250[m];
            ordered[4*m + 2] = data_250[48 + m];
            ordered[4*m + 3] = data_250[32 + m];
        end
    end

    // pairing
    // No enables: the checker reads the newest half every cycle, and word_valid marks
    // the cycles in which the pair is a whole word.
    always_ff @(posedge clk_250 or negedge rst_n) begin
        if (!rst_n) begin
            second     <= 1'b0;
            newest     <= '0;
            older      <= '0;
            word_valid <= 1'b0;
        end else begin
            second     <= ~second;
            word_valid <= second;
            newest     <= ordered;
            older      <= newest;
        end
    end

    assign word = {newest, older};

endmodule
