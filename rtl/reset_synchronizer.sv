`timescale 1ns/1ps

module reset_synchronizer (
    input  logic clock,
    input  logic reset_in_n,
    output logic reset_out_n
);

    logic meta;

    always_ff @(posedge clock or negedge reset_in_n) begin
        if (!reset_in_n) begin
            meta <= 1'b0;
            reset_out_n <= 1'b0;
        end else begin
            meta <= 1'b1;
            reset_out_n <= meta;
        end
    end

endmodule
