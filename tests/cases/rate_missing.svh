// periods chosen for round rates, in the form that scripts/model.tcl writes
localparam real WAKE_NS = 90.0000;
localparam real PULSE_NS = 10.0000;
localparam real CURRENT_0 = 1e-07;
localparam real CURRENT_1 = 2e-07;
localparam real CURRENT_2 = 5e-07;
localparam real CURRENT_3 = 1e-06;
localparam real CURRENT_4 = 2e-06;
localparam real FAST_NS_0 = 1000.0000;
localparam real FAST_NS_1 = 500.0000;
localparam real FAST_NS_2 = 250.0000;
localparam real FAST_NS_3 = 125.0000;
localparam real FAST_NS_4 = 100.0000;
localparam real SLOW_NS_0 = 10000.0000;
localparam real SLOW_NS_1 = 5000.0000;
localparam real SLOW_NS_3 = 1250.0000;
localparam real SLOW_NS_4 = 1000.0000;
