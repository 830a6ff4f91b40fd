`timescale 1ns/1ps

package selftest_bench;
    localparam real CLOCK_NS = 100.0;

    // a spike edge this close to a sampling clock edge may fall either side of it
    localparam real APERTURE_NS = 0.1;

    // fixed bounds around the nominal count of the fast range at 1 uA
    localparam real FIXED_LOW = 0.8;
    localparam real FIXED_HIGH = 1.2;

    // bound modes
    localparam int FIXED = 0;
    localparam int ON_MIN = 1;
    localparam int UNDER_MIN = 2;
    localparam int ON_MAX = 3;
    localparam int OVER_MAX = 4;
endpackage

module selftest_check #(
    parameter int SETTLE = 8,
    parameter int WINDOW = 10,
    parameter NAME = "short"
) (
    input logic clk,
    input logic rst_n,
    input logic start,
    input logic spike,
    input int   bounds,
    input int   case_index,
    input real  nominal_ns
);
    import selftest_bench::*;

    localparam int HISTORY = 1024;
    localparam int RECENT = 16;

    logic [9:0] count_min = 10'd0;
    logic [9:0] count_max = 10'd1023;
    logic [9:0] count;
    logic done, fault;

    selftest #(.SETTLE(SETTLE), .WINDOW(WINDOW)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .spike(spike),
        .count_min(count_min),
        .count_max(count_max),
        .count(count),
        .done(done),
        .fault(fault)
    );

    int failures = 0;
    int checks = 0;

    task automatic check(input bit pass, input string message);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %0s case %0d: %0s", NAME, case_index, message);
        end
    endtask

    initial begin
        check(WINDOW + 3 < HISTORY, $sformatf("a window of %0d cycles is longer than the edge history", WINDOW));
    end

    // spikes as the spike counter sees them
    int counted = 0;
    int arming = 0;
    int base = 0;
    int slack = 0;
    real recent_ns [0:RECENT-1];
    real last_spike_ns = -1.0e9;
    real release_ns = -1.0e9;

    always @(posedge spike) begin
        last_spike_ns = $realtime;
        if (rst_n === 1'b1) begin
            if ($realtime - release_ns <= APERTURE_NS) begin
                slack = 1;
            end

            // the spike reset synchronizer takes the first two edges after release
            if (arming < 2) begin
                arming++;
            end else begin
                recent_ns[counted % RECENT] = $realtime;
                counted++;
            end
        end
    end

    // clock domain, as the design is specified
    int edges = 0;
    real edge_ns;
    int stage = 0;
    bit running = 0;
    int phase = 0;
    int first_edge = 0;
    bit window_end = 0;
    logic [9:0] held_count = 10'd0;
    logic held_done = 1'b0;
    logic held_fault = 1'b0;
    int low [0:HISTORY-1];
    int high [0:HISTORY-1];

    // coverage
    bit seen_inside, seen_below, seen_above;
    bit seen_on_min, seen_under_min, seen_on_max, seen_over_max;
    bit seen_wrap, seen_reset, seen_again;
    bit restarted_after_done;
    int hold_case = -1;
    int reset_case = -1;
    int windows = 0;
    int unclear = 0;

    always @(negedge rst_n) begin
        if (running && phase > SETTLE) begin
            seen_reset = 1;
        end
        stage = 0;
        running = 0;
        window_end = 0;
        restarted_after_done = 0;
        held_count = 10'd0;
        held_done = 1'b0;
        held_fault = 1'b0;
        #1;
        check(count === 10'd0 && done === 1'b0 && fault === 1'b0,
            $sformatf("outputs not cleared 1 ns after reset is asserted: count %b done %b fault %b", count, done, fault));
    end

    always @(posedge rst_n) begin
        release_ns = $realtime;
        arming = 0;
        base = counted;
        if ($realtime - last_spike_ns <= APERTURE_NS) begin
            slack = 1;
        end
    end

    always @(posedge clk) begin
        edges++;
        edge_ns = $realtime;
        window_end = 0;
        if (rst_n !== 1'b1) begin
            stage = 0;
        end else if (stage < 2) begin
            stage++;
        end else if (!start) begin
            running = 0;
        end else if (!running) begin
            running = 1;
            phase = 0;
            restarted_after_done = held_done;
            held_done = 1'b0;
            held_fault = 1'b0;
        end else begin
            phase++;
            if (phase == SETTLE) begin
                first_edge = edges - 2;
            end else if (phase > SETTLE && (phase - SETTLE) % WINDOW == 0) begin
                window_end = 1;
            end
        end
    end

    function automatic int fixed_min();
        return (nominal_ns > 0.0) ? $rtoi($floor(FIXED_LOW * WINDOW * CLOCK_NS / nominal_ns)) : 0;
    endfunction

    function automatic int fixed_max();
        return (nominal_ns > 0.0) ? $rtoi($ceil(FIXED_HIGH * WINDOW * CLOCK_NS / nominal_ns)) : 1023;
    endfunction

    task automatic judge();
        int end_edge, lowest, highest, actual, spread;
        logic expected_fault;

        end_edge = edges - 2;
        lowest = low[end_edge % HISTORY] - high[first_edge % HISTORY] - slack;
        highest = high[end_edge % HISTORY] - low[first_edge % HISTORY] + slack;
        slack = 0;
        if (lowest < 0) begin
            lowest = 0;
        end
        spread = highest - lowest;
        windows++;
        unclear += spread > 0;
        check(highest <= 1023, $sformatf("window at %0.1f ns holds up to %0d spikes, more than the counter tells apart", edge_ns, highest));

        actual = lowest;
        if (!$isunknown(count) && ((count - lowest) & 10'h3ff) <= spread) begin
            actual = count;
        end
        check(!$isunknown(count) && actual == count,
            $sformatf("window ending at %0.1f ns counts %0d, expected %0d to %0d", edge_ns, count, lowest, highest));
        check(done === 1'b1, $sformatf("done is %b after the window ending at %0.1f ns", done, edge_ns));

        expected_fault = (actual < count_min) || (actual > count_max);
        check(fault === expected_fault, $sformatf("fault is %b for count %0d within %0d to %0d at %0.1f ns",
            fault, count, count_min, count_max, edge_ns));

        if (spread == 0) begin
            if (bounds == FIXED) begin
                seen_inside |= actual > count_min && actual < count_max;
                seen_below |= actual < count_min;
                seen_above |= actual > count_max;
            end
            seen_on_min |= bounds == ON_MIN && actual == count_min;
            seen_under_min |= bounds == UNDER_MIN && actual + 1 == count_min;
            seen_on_max |= bounds == ON_MAX && actual == count_max;
            seen_over_max |= bounds == OVER_MAX && actual == count_max + 1;
        end
        seen_wrap |= (low[first_edge % HISTORY] - base) / 1024 != (low[end_edge % HISTORY] - base) / 1024;
        seen_again |= restarted_after_done;
        restarted_after_done = 0;

        // hold what the design gave, so a wrong window fails once
        held_count = count;
        held_done = done;
        held_fault = fault;
        first_edge = end_edge;
    endtask

    // bounds for the window that ends at the next edge
    task automatic drive_bounds();
        int expected;

        if (bounds == FIXED) begin
            count_min = 10'(fixed_min());
            count_max = 10'(fixed_max());
        end else if (running && stage == 2 && phase + 1 > SETTLE && (phase + 1 - SETTLE) % WINDOW == 0) begin
            expected = low[(edges - 1) % HISTORY] - high[first_edge % HISTORY];
            if (expected < 0) begin
                expected = 0;
            end
            count_min = 10'd0;
            count_max = 10'd1023;
            case (bounds)
                ON_MIN: count_min = 10'(expected);
                UNDER_MIN: count_min = 10'(expected + 1);
                ON_MAX: count_max = 10'(expected);
                OVER_MAX: count_max = 10'(expected > 0 ? expected - 1 : 0);
                default: ;
            endcase
        end
    endtask

    always @(negedge clk) begin
        int near, late;

        // spikes either side of the latest edge
        near = 0;
        late = 0;
        for (int k = counted - 1; k >= 0 && k >= counted - RECENT; k--) begin
            if (recent_ns[k % RECENT] >= edge_ns - APERTURE_NS) begin
                near++;
            end
            if (recent_ns[k % RECENT] > edge_ns + APERTURE_NS) begin
                late++;
            end
        end
        low[edges % HISTORY] = counted - near;
        high[edges % HISTORY] = counted - late;

        if (window_end) begin
            judge();
        end else if (rst_n === 1'b1 && (count !== held_count || done !== held_done || fault !== held_fault)) begin
            if (hold_case != case_index) begin
                hold_case = case_index;
                check(0, $sformatf("outputs at %0.1f ns are count %b done %b fault %b, expected %b %b %b held",
                    edge_ns, count, done, fault, held_count, held_done, held_fault));
            end
        end else if (rst_n !== 1'b1 && reset_case != case_index) begin
            reset_case = case_index;
            check(count === 10'd0 && done === 1'b0 && fault === 1'b0,
                $sformatf("outputs at %0.1f ns under reset are count %b done %b fault %b", edge_ns, count, done, fault));
        end

        drive_bounds();
    end

    task automatic finish();
        $display("%0s: %0d windows, %0d with a spike edge within %0.2f ns of a sampling edge", NAME, windows, unclear, APERTURE_NS);
        check(seen_inside, "no window with the count inside the fixed bounds");
        check(seen_below, "no window with the count below the fixed count_min");
        check(seen_above, "no window with the count above the fixed count_max");
        check(seen_on_min, "no window with the count equal to count_min");
        check(seen_under_min, "no window with the count one below count_min");
        check(seen_on_max, "no window with the count equal to count_max");
        check(seen_over_max, "no window with the count one above count_max");
        check(seen_wrap, "no window across the wrap of the 10-bit spike counter");
        check(seen_reset, "no reset in the middle of a window");
        check(seen_again, "no window finished after a restart had cleared done");
    endtask
endmodule

module selftest_tb;
    import selftest_bench::*;

    localparam int LONG_SETTLE = 5;
    localparam int LONG_WINDOW = 200;

    // wake off the clock grid, so that a table of round periods does not put spike edges on clock edges
    localparam real WAKE_DELAY_NS = 7.31;

    logic clk = 1'b0;
    logic rst_n;
    logic start;
    logic en;
    logic range;
    real isyn;
    logic spike;
    int bounds;
    int case_index;
    real nominal_ns;
    int failures;
    int checks;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    aucspikecell_model neuron (
        .vdd(1'b1),
        .vss(1'b0),
        .en(en),
        .range(range),
        .isyn(isyn),
        .spike(spike)
    );

    selftest_check #(.SETTLE(8), .WINDOW(10), .NAME("short")) short_check (
        .clk(clk), .rst_n(rst_n), .start(start), .spike(spike),
        .bounds(bounds), .case_index(case_index), .nominal_ns(nominal_ns)
    );

    selftest_check #(.SETTLE(LONG_SETTLE), .WINDOW(LONG_WINDOW), .NAME("long")) long_check (
        .clk(clk), .rst_n(rst_n), .start(start), .spike(spike),
        .bounds(bounds), .case_index(case_index), .nominal_ns(nominal_ns)
    );

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic begin_case(input string name, input int mode, input logic slow, input real current, input logic enable);
        @(negedge clk);
        case_index++;
        $display("case %0d: %0s", case_index, name);
        bounds = mode;
        range = slow;
        isyn = current;
        en <= #(WAKE_DELAY_NS) enable;
        start = 1'b1;
    endtask

    task automatic end_case();
        start = 1'b0;
        cycles(4);
    endtask

    task automatic run_case(input string name, input int mode, input logic slow, input real current, input int windows);
        begin_case(name, mode, slow, current, 1'b1);
        cycles(LONG_SETTLE + windows * LONG_WINDOW + 2);
        end_case();
    endtask

    // nominal period, fast range at 1 uA, measured on the model
    task automatic calibrate();
        real first_ns;

        range = 1'b0;
        isyn = 1.0e-6;
        en <= #(WAKE_DELAY_NS) 1'b1;
        repeat (4) @(posedge spike);
        first_ns = $realtime;
        repeat (8) @(posedge spike);
        nominal_ns = ($realtime - first_ns) / 8.0;
        $display("nominal period %0.3f ns, fast range at 1 uA", nominal_ns);
    endtask

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        en = 1'b0;
        range = 1'b0;
        isyn = 0.0;
        bounds = FIXED;
        case_index = 0;
        nominal_ns = 0.0;
        $display("case 0: power-up under reset, then the nominal period");
        cycles(4);
        rst_n = 1'b1;
        calibrate();

        run_case("fast range, 1 uA, fixed bounds", FIXED, 1'b0, 1.0e-6, 3);
        run_case("fast range, 2 uA, fixed bounds", FIXED, 1'b0, 2.0e-6, 6);
        run_case("fast range, 0.1 uA, fixed bounds", FIXED, 1'b0, 0.1e-6, 2);
        run_case("slow range, 1 uA, fixed bounds", FIXED, 1'b1, 1.0e-6, 2);

        begin_case("no spikes, fixed bounds", FIXED, 1'b0, 1.0e-6, 1'b0);
        cycles(LONG_SETTLE + 2 * LONG_WINDOW + 2);
        end_case();

        run_case("fast range, 1 uA, count_min on the count", ON_MIN, 1'b0, 1.0e-6, 3);
        run_case("fast range, 0.5 uA, count_min one above the count", UNDER_MIN, 1'b0, 0.5e-6, 3);
        run_case("fast range, 2 uA, count_max on the count", ON_MAX, 1'b0, 2.0e-6, 3);
        run_case("fast range, 1 uA, count_max one below the count", OVER_MAX, 1'b0, 1.0e-6, 3);

        // stop in the second long window, restart and stop during the settle, then restart for good
        begin_case("fast range, 1 uA, start toggled", FIXED, 1'b0, 1.0e-6, 1'b1);
        cycles(LONG_SETTLE + LONG_WINDOW + LONG_WINDOW / 2);
        start = 1'b0;
        cycles(5);
        start = 1'b1;
        cycles(3);
        start = 1'b0;
        cycles(1);
        start = 1'b1;
        cycles(LONG_SETTLE + 2 * LONG_WINDOW + 2);
        end_case();

        // assert reset off the clock edges, in the middle of a long window, with start held
        begin_case("fast range, 2 uA, reset in a window", FIXED, 1'b0, 2.0e-6, 1'b1);
        cycles(LONG_SETTLE + LONG_WINDOW + LONG_WINDOW / 2);
        @(posedge clk);
        #(37.0);
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(3 + LONG_SETTLE + 2 * LONG_WINDOW + 2);
        end_case();

        short_check.finish();
        long_check.finish();
        failures = short_check.failures + long_check.failures;
        checks = short_check.checks + long_check.checks;
        $display("selftest_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

    initial begin
        #(5.0e6);
        $display("selftest_tb: timed out");
        $finish;
    end
endmodule
