rtl/dtcpll_pkg.sv
rtl/reset_sync.sv
rtl/modulator.sv
rtl/dtc_code.sv
rtl/fractional_path.sv
rtl/dtcpll_core.sv
rtl/div_count.sv
rtl/ssc.sv
rtl/lms.sv
rtl/trim_servo.sv
rtl/sequencer.sv
rtl/registers.sv
rtl/dtcpll_logic.sv
