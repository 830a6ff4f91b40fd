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

    // period linear in 1/isyn between table points, as the charge balance gives
    function automatic real period_ns(input logic slow, input real current);
        int k;
        real x, x_low, x_high, t_low, t_high;

        k = 0;
        while (k < 3 && current >= table_current(k + 1)) begin
            k = k + 1;
        end
        x = 1.0 / current;
        x_low = 1.0 / table_current(k);
        x_high = 1.0 / table_current(k + 1);
        t_low = table_period_ns(slow, k);
        t_high = table_period_ns(slow, k + 1);
        return t_low + (t_high - t_low) * (x - x_low) / (x_high - x_low);
    endfunction

    logic powered;
    logic slow;
    real charge;
    real charge_time_ns;
    real remaining_ns;

    assign powered = (vdd === 1'b1) && (vss === 1'b0);

    initial begin
        spike = 1'b0;
        slow = 1'b0;
        charge = 0.0;
    end

    // wake, then integrate and fire until en falls
    always begin
        spike = 1'b0;
        charge = 0.0;
        wait (powered && en === 1'b1);
        slow = range;
        #(WAKE_NS);

        while (powered && en === 1'b1) begin
            if (!(isyn > 0.0)) begin
                @(isyn or en or powered);
            end else begin
                charge_time_ns = period_ns(slow, isyn) - PULSE_NS;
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

                    // range is taken only between pulses
                    slow = range;
                end
            end
        end
    end

endmodule
