`timescale 1ns/1ps

module selftest #(
    parameter int SETTLE = 8,
    parameter int WINDOW = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       spike,
    input  logic [9:0] count_min,
    input  logic [9:0] count_max,
    output logic [9:0] count,
    output logic       done,
    output logic       fault
);

    // spike domain reset, released on spike edges
    logic spike_reset_n;

    reset_synchronizer spike_reset (
        .clock(spike),
        .reset_in_n(rst_n),
        .reset_out_n(spike_reset_n)
    );

    // spike counter, registered in Gray code
    logic [9:0] spike_binary, spike_gray;

    always_ff @(posedge spike or negedge spike_reset_n) begin
        if (!spike_reset_n) begin
            spike_binary <= '0;
            spike_gray <= '0;
        end else begin
            spike_binary <= spike_binary + 10'd1;
            spike_gray <= (spike_binary + 10'd1) ^ ((spike_binary + 10'd1) >> 1);
        end
    end

    // clock domain reset, released on clk edges
    logic reset_n;

    reset_synchronizer clock_reset (
        .clock(clk),
        .reset_in_n(rst_n),
        .reset_out_n(reset_n)
    );

    // two flip-flops per Gray bit
    logic [9:0] gray_meta, gray_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= spike_gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary
    logic [9:0] total;

    always_comb begin
        for (int i = 0; i < 10; i++) begin
            total[i] = ^(gray_sync >> i);
        end
    end

    // settle, then back-to-back windows while start is high
    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;
    state_t state;
    logic [15:0] cycles;
    logic [9:0] first;
    logic [9:0] difference;

    assign difference = total - first;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            cycles <= '0;
            first <= '0;
            count <= '0;
            done <= 1'b0;
            fault <= 1'b0;
        end else if (!start) begin
            state <= IDLE;
            cycles <= '0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLING;
                    cycles <= '0;
                    done <= 1'b0;
                    fault <= 1'b0;
                end
                SETTLING: begin
                    if (cycles == 16'(SETTLE - 1)) begin
                        state <= COUNTING;
                        cycles <= '0;
                        first <= total;
                    end else begin
                        cycles <= cycles + 16'd1;
                    end
                end
                COUNTING: begin
                    if (cycles == 16'(WINDOW - 1)) begin
                        cycles <= '0;
                        first <= total;
                        count <= difference;
                        done <= 1'b1;
                        fault <= (difference < count_min) || (difference > count_max);
                    end else begin
                        cycles <= cycles + 16'd1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
