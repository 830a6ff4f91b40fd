// placeholder until make model writes it
localparam real WAKE_NS = 80.0;
localparam real PULSE_NS = 10.0;
localparam real CURRENT_0 = 0.1e-6;
localparam real CURRENT_1 = 0.2e-6;
localparam real CURRENT_2 = 0.5e-6;
localparam real CURRENT_3 = 1e-6;
localparam real CURRENT_4 = 2e-6;
localparam real FAST_NS_0 = 2000.0;
localparam real FAST_NS_1 = 1000.0;
localparam real FAST_NS_2 = 400.0;
localparam real FAST_NS_3 = 170.0;
localparam real FAST_NS_4 = 100.0;
localparam real SLOW_NS_0 = 20000.0;
localparam real SLOW_NS_1 = 10000.0;
localparam real SLOW_NS_2 = 4000.0;
localparam real SLOW_NS_3 = 1600.0;
localparam real SLOW_NS_4 = 850.0;
