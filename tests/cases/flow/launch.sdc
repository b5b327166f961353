set launch_min 0.28
set launch_max 0.55
set period 0.6667
create_clock -name clk -period $period [get_ports clk]
