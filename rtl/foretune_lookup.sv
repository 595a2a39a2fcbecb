// Foretune temperature-to-code lookup

`timescale 1ns / 1ps

module foretune_lookup (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] t,
    input  logic       strobe,
    input  logic       wr_en,
    input  logic [4:0] wr_addr,
    input  logic [5:0] wr_data,
    output logic [5:0] code
);

    localparam logic [5:0] RESET_CODE = 6'd32;

    logic [5:0]  entries [0:31];
    logic [31:0] written;

    // Table, written after calibration and never reset
    always_ff @(posedge clk) begin
        if (wr_en)
            entries[wr_addr] <= wr_data;
    end

    // Reset is asserted asynchronously so that code reads 32 while the system
    // clock is still stopped or its inputs are undriven, and the kit's
    // reset flip-flops keep it out of the data path. Deassertion must be
    // synchronous to clk, where the recovery check times it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            written <= '0;
            code    <= RESET_CODE;
        end else begin
            if (wr_en)
                written[wr_addr] <= 1'b1;
            if (strobe && &written)
                code <= entries[t[6:2]];
        end
    end

endmodule
