`timescale 1ns/1ps

module selftest_reset;
    localparam real CLOCK_NS = 100.0;
    localparam int SETTLE = 8;
    localparam int WINDOW = 10;

    logic clk;
    logic clock_on;
    logic rst_n;
    logic start;
    logic en_idle;
    logic en_running;
    logic spike_idle;
    logic spike_running;
    logic [9:0] count_idle, count_running;
    logic done_idle, done_running;
    logic fault_idle, fault_running;

    int samples = 0;
    int unknown = 0;

    // tile drive at power-up
    initial begin
        clk = 1'b0;
        clock_on = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        en_idle = 1'b0;
        en_running = 1'b1;
    end

    always begin
        wait (clock_on);
        #(CLOCK_NS / 2.0) clk = 1'b1;
        #(CLOCK_NS / 2.0) clk = 1'b0;
    end

    aucspikecell_model idle_neuron (
        .vdd(1'b1),
        .vss(1'b0),
        .en(en_idle),
        .range(1'b0),
        .isyn(1.0e-6),
        .spike(spike_idle)
    );

    aucspikecell_model running_neuron (
        .vdd(1'b1),
        .vss(1'b0),
        .en(en_running),
        .range(1'b0),
        .isyn(2.0e-6),
        .spike(spike_running)
    );

    selftest #(.SETTLE(SETTLE), .WINDOW(WINDOW)) idle_dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .spike(spike_idle),
        .count_min(10'd2),
        .count_max(10'd20),
        .count(count_idle),
        .done(done_idle),
        .fault(fault_idle)
    );

    selftest #(.SETTLE(SETTLE), .WINDOW(WINDOW)) running_dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .spike(spike_running),
        .count_min(10'd2),
        .count_max(10'd20),
        .count(count_running),
        .done(done_running),
        .fault(fault_running)
    );

    task automatic judge(input string name, input string moment, input logic [9:0] count, input logic done, input logic fault);
        int found;

        found = $isunknown(count) + $isunknown(done) + $isunknown(fault);
        samples++;
        unknown += found;
        if (found > 0) begin
            $display("UNKNOWN %0s spike, %0s: count %b done %b fault %b", name, moment, count, done, fault);
        end
    endtask

    task automatic sample(input string moment);
        judge("idle", moment, count_idle, done_idle, fault_idle);
        judge("running", moment, count_running, done_running, fault_running);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        // power-up, reset asserted before the clock starts
        #1;
        sample("power-up, clock idle");
        #(1000.0);
        sample("power-up, 1 us on, clock idle");
        clock_on = 1'b1;
        cycles(3);
        sample("power-up, clock running");
        rst_n = 1'b1;
        cycles(3);
        sample("after release");
        start = 1'b1;
        cycles(SETTLE + 2 * WINDOW + 2);
        sample("after two windows");

        // clock and spikes running, reset off the clock edges in a window
        @(posedge clk);
        #(23.0);
        rst_n = 1'b0;
        #1;
        sample("reset asserted in a window");
        cycles(2);
        sample("reset held, clock running");
        rst_n = 1'b1;
        cycles(SETTLE + 2 * WINDOW + 2);
        sample("window after a reset in a window");

        // clock stopped, spikes idle in one instance and running in the other
        start = 1'b0;
        cycles(2);
        clock_on = 1'b0;
        #(CLOCK_NS);
        rst_n = 1'b0;
        #1;
        sample("reset asserted, clock stopped");
        en_running = 1'b0;
        #(1000.0);
        sample("reset held, clock and spikes stopped");
        rst_n = 1'b1;
        #(CLOCK_NS);
        sample("reset released, clock stopped");
        clock_on = 1'b1;
        en_running = 1'b1;
        start = 1'b1;
        cycles(SETTLE + 2 * WINDOW + 2);
        sample("window after a reset with the clock stopped");

        $display("selftest_reset: %0d unknown outputs in %0d samples", unknown, samples);
        $finish;
    end

    initial begin
        #(1.0e6);
        $display("selftest_reset: timed out");
        $finish;
    end
endmodule
