// written by scripts/model.tcl (make model) from block runs at the typical corner
localparam real WAKE_NS = 88.3955;
localparam real PULSE_NS = 10.2346;
localparam real CURRENT_0 = 1e-07;
localparam real CURRENT_1 = 2e-07;
localparam real CURRENT_2 = 5e-07;
localparam real CURRENT_3 = 1e-06;
localparam real CURRENT_4 = 2e-06;
localparam real FAST_NS_0 = 1346.0426;
localparam real FAST_NS_1 = 713.5852;
localparam real FAST_NS_2 = 312.9360;
localparam real FAST_NS_3 = 171.2820;
localparam real FAST_NS_4 = 96.7761;
localparam real SLOW_NS_0 = 13712.9538;
localparam real SLOW_NS_1 = 7197.5907;
localparam real SLOW_NS_2 = 3069.4640;
localparam real SLOW_NS_3 = 1613.0116;
localparam real SLOW_NS_4 = 851.6471;
