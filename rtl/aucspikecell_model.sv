`timescale 1ns/1ps

module aucspikecell_model (
    input  logic vdd,
    input  logic vss,
    input  logic en,
    input  logic range,
    input  real  isyn,
    output logic spike
);

`include "aucspikecell_table.svh"

    // integration step, the last step ends exactly at the trip
    localparam real STEP_NS = 5.0;

    // a floor that keeps the charging time positive far off the table
    localparam real MIN_CHARGE_NS = 1.0;

    function automatic real table_current(input int k);
        case (k)
            0: return CURRENT_0;
            1: return CURRENT_1;
            2: return CURRENT_2;
            3: return CURRENT_3;
            default: return CURRENT_4;
        endcase
    endfunction

    function automatic real table_period_ns(input logic slow, input int k);
        case (k)
            0: return slow ? SLOW_NS_0 : FAST_NS_0;
            1: return slow ? SLOW_NS_1 : FAST_NS_1;
            2: return slow ? SLOW_NS_2 : FAST_NS_2;
            3: return slow ? SLOW_NS_3 : FAST_NS_3;
            default: return slow ? SLOW_NS_4 : FAST_NS_4;
        endcase
    endfunction

    function automatic real table_first_ns(input logic slow, input int k);
        case (k)
            0: return 1e3 * (slow ? SLOW_FIRST_US_0 : FAST_FIRST_US_0);
            1: return 1e3 * (slow ? SLOW_FIRST_US_1 : FAST_FIRST_US_1);
            2: return 1e3 * (slow ? SLOW_FIRST_US_2 : FAST_FIRST_US_2);
            3: return 1e3 * (slow ? SLOW_FIRST_US_3 : FAST_FIRST_US_3);
            default: return 1e3 * (slow ? SLOW_FIRST_US_4 : FAST_FIRST_US_4);
        endcase
    endfunction

    function automatic real table_ns(input logic first, input logic slow, input int k);
        return first ? table_first_ns(slow, k) : table_period_ns(slow, k);
    endfunction

    // linear in 1/isyn between table points, as the charge balance gives
    function automatic real interpolate_ns(input logic first, input logic slow, input real current);
        int k;
        real x, x_low, x_high, t_low, t_high;

        k = 0;
        while (k < 3 && current >= table_current(k + 1)) begin
            k = k + 1;
        end
        x = 1.0 / current;
        x_low = 1.0 / table_current(k);
        x_high = 1.0 / table_current(k + 1);
        t_low = table_ns(first, slow, k);
        t_high = table_ns(first, slow, k + 1);
        return t_low + (t_high - t_low) * (x - x_low) / (x_high - x_low);
    endfunction

    // the reference's start-up, the first spike's time at unbounded current on the last table segment
    function automatic real startup_ns(input logic slow);
        real x_low, x_high, t_low, t_high, intercept;

        x_low = 1.0 / table_current(3);
        x_high = 1.0 / table_current(4);
        t_low = table_first_ns(slow, 3);
        t_high = table_first_ns(slow, 4);
        intercept = t_high - (t_low - t_high) * x_high / (x_low - x_high);
        return (intercept > 0.0) ? intercept : 0.0;
    endfunction

    // the first integration starts from an empty membrane, the later ones from the reset level
    function automatic real charge_time_of(input logic first, input logic slow, input real current);
        real time_ns;

        if (first) begin
            time_ns = interpolate_ns(1'b1, slow, current) - startup_ns(slow);
        end else begin
            time_ns = interpolate_ns(1'b0, slow, current) - PULSE_NS;
        end
        return (time_ns > MIN_CHARGE_NS) ? time_ns : MIN_CHARGE_NS;
    endfunction

    logic powered;
    logic slow;
    logic first;
    real charge;
    real charge_time_ns;
    real remaining_ns;

    assign powered = (vdd === 1'b1) && (vss === 1'b0);

    initial begin
        spike = 1'b0;
        slow = 1'b0;
        charge = 0.0;
    end

    // start up, then integrate and fire until en falls
    always begin
        spike = 1'b0;
        charge = 0.0;
        wait (powered && en === 1'b1);
        slow = range;
        first = 1'b1;
        #(startup_ns(slow));

        while (powered && en === 1'b1) begin
            if (!(isyn > 0.0)) begin
                @(isyn or en or powered);
            end else begin
                charge_time_ns = charge_time_of(first, slow, isyn);
                remaining_ns = (1.0 - charge) * charge_time_ns;
                if (remaining_ns > STEP_NS) begin
                    #(STEP_NS);
                    charge = charge + STEP_NS / charge_time_ns;
                end else begin
                    #(remaining_ns);
                    spike = 1'b1;
                    #(PULSE_NS);
                    spike = 1'b0;
                    charge = 0.0;
                    first = 1'b0;

                    // range is taken only between pulses
                    slow = range;
                end
            end
        end
    end

endmodule
