* Macro stand-in for the assembly tests

.subckt macro ref_in clk0 band0 band1
+ band2 pump_en late fb_clk vdd vss
R1 ref_in clk0 1k
.ends macro
