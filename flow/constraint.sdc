# kenthal_cal constraints
current_design kenthal_cal

# The stock flow reads clk_period by this name for its synthesis target
set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
# Setup keeps 100 ps for jitter. Hold compares two paths from the same edge, so it keeps 20 ps.
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]

# Digitizer interface and outputs
set_input_delay $io_delay -clock clk [get_ports {sample_code* sample_valid}]
set_output_delay $io_delay -clock clk [all_outputs]

# The tester pins and the reset pass through synchronisers. The tester's codes are held
# steady while override is asserted and are read only two cycles after it, so they are not timed.
set_false_path -from [get_ports {rst_n freeze override tester_p1* tester_p2* tester_p3* tester_p4*}]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
