`timescale 1ns/1ps

module model_tb;

    localparam int EDGES = 4;

    real current;
    real window_ns;
    int slow;
    logic en = 1'b0;
    logic spike;
    realtime enabled_at;
    realtime edges [0:EDGES-1];
    int count = 0;

    aucspikecell_model dut (
        .vdd(1'b1),
        .vss(1'b0),
        .en(en),
        .range(slow[0]),
        .isyn(current),
        .spike(spike)
    );

    always @(posedge spike) begin
        if (count < EDGES) begin
            edges[count] = $realtime;
        end
        count = count + 1;
    end

    initial begin
        if (!$value$plusargs("current=%f", current) || !$value$plusargs("slow=%d", slow)) begin
            $display("model_tb: give +current=AMPERES and +slow=0|1, and +window=NS to count spikes");
            $finish;
        end

        #100 en = 1'b1;
        enabled_at = $realtime;

        // spikes in a fixed window, as the transistor bench counts them with no input
        if ($value$plusargs("window=%f", window_ns)) begin
            #(window_ns);
            $display("spikes = %0d", count);
            $finish;
        end

        // periods after the first edge, as the transistor benches take them
        wait (count == EDGES);
        $display("first_ns = %.6f", edges[0] - enabled_at);
        $display("period_ns = %.6f", (edges[EDGES-1] - edges[1]) / (EDGES - 2));
        $finish;
    end

    initial begin
        #1e7;
        $display("model_tb: fewer than %0d spikes in 10 ms", EDGES);
        $finish;
    end

endmodule
