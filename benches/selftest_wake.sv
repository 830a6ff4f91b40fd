`timescale 1ns/1ps

// the wake bench's self-test, with its window and the rate limits of 2 to 20 MHz as counts
module selftest_wake (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       spike,
    output logic [9:0] count,
    output logic       done,
    output logic       fault
);

    selftest #(
        .SETTLE(10),
        .WINDOW(10)
    ) selftest (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .spike(spike),
        .count_min(10'd2),
        .count_max(10'd20),
        .count(count),
        .done(done),
        .fault(fault)
    );

endmodule
