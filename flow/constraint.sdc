# Control logic constraints

current_design quasip_ctrl

# Periods in ps, the time unit of the kit's Liberty files. The feedback clock
# runs 20 % above the fastest band centre at ff (band 7 at zero control,
# 5.04 GHz in the oscillator bench of the clean-clone sign-off run of commit
# 6e85e41) divided by the smallest N of 10.
set ref_period 4000.0
set fb_period [expr {1000.0 / (1.2 * 5.04 / 10)}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]

# The counter crosses in Gray code through two flops
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# Bus and analog controls, a fifth of the reference period each side
set io_delay [expr {0.2 * $ref_period}]
set_input_delay $io_delay -clock ref_clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock ref_clk [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
