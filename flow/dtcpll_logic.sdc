current_design dtcpll_logic

# CLOCKS
set ref_period 3200
create_clock -name ref -period $ref_period [get_ports ref]

# The ring's fastest setting is 18.67 GHz (vco deck, ff at -40 C), and the
# smallest modulus the logic programs is 25, so div is never faster than
# 747 MHz (1339 ps). The search itself counts at modulus 26 (1392 ps).
set div_period 1330
create_clock -name div -period $div_period [get_ports div]

# CROSSINGS
# Only the Gray count crosses from div to REF, and only the synchronised reset
# from REF to div, whose release the div chain retimes. Each path is held to
# one div period so that two Gray bits never land a read apart.
set_max_delay -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref] $div_period
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks div] $div_period
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]

# PORTS
# The APB master and the analog blocks run on REF beside the logic, so each
# side of a port path gets a fifth of the period.
set io_fraction 0.2
set io_delay [expr {$ref_period * $io_fraction}]
set data_inputs [all_inputs -no_clocks]
set_input_delay -max $io_delay -clock ref $data_inputs
set_input_delay -min 0 -clock ref $data_inputs
set_output_delay -max $io_delay -clock ref [all_outputs]
set_output_delay -min 0 -clock ref [all_outputs]

# The sampler resolves within 1 ns of REF's rising edge, and its sign is
# captured on REF's falling edge.
set_input_delay -max 1000 -clock ref [get_ports sign]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
