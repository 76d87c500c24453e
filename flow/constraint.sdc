current_design logic_top

set period 40.0

# p2 is high from T/2 + 0.2 ns to T - 0.4 ns of the stage's period, so its rise is time 0 here
# and the conversion clock rises in the middle of that high phase
create_clock -name p2 -period $period -waveform {0.0 19.4} [get_ports p2]
create_clock -name clk -period $period -waveform {9.7 29.7} [get_ports clk]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions
# The strobe (p1e falling) comes 0.8 ns before p2 rises and a 10 mV input resolves within
# 0.5 ns, so outh and outl settle 0.3 ns before p2 rises. They hold until p1e rises again,
# 19.8 ns after p2 rises. The delay is negative so that they arrive before the code latch opens
# at the same edge; a full period less 0.3 ns made the timer borrow through the latch.
set_input_delay -max -0.3 -clock p2 [get_ports {outh outl}]
set_input_delay -min 19.8 -clock p2 [get_ports {outh outl}]

# codes of stages 2 to 8 and the flash
# Each comes from its own stage's code latch, or the flash, at that stage's p2 rise. The
# even stages launch half a period before p2, so timing them from p2 is the tighter case.
set_input_delay -max 1.0 -clock p2 [get_ports {later_codes[*] flash[*]}]
set_input_delay -min 0.0 -clock p2 [get_ports {later_codes[*] flash[*]}]

# reset from a synchroniser on the conversion clock
# Its release is timed at the correction's registers. The stage logic only forces its selects
# off and its code to 0 while rstb is low, and a release in p2 opens the code latch in the
# middle of its window, which the correction's first LATENCY codes after reset never use.
set_input_delay -max 1.0 -clock clk [get_ports rstb]
set_input_delay -min 0.0 -clock clk [get_ports rstb]
set_false_path -from [get_ports rstb] -to [get_clocks p2]

# power-down from the kit flop on p1's rise
# The flop sets at once when pd rises, so that edge is as untimed as a reset's assertion. It
# clears on p1's rise, 0.5 ns after p2 falls, so the release is launched from p2's fall. Timed
# from p2's rise, it arrived after the code latch had closed and the timer borrowed through it.
set_input_delay -max 1.6 -clock p2 -clock_fall [get_ports pd]
set_input_delay -min 0.6 -clock p2 -clock_fall [get_ports pd]
set_false_path -rise_from [get_ports pd]

# DAC select, due at the drivers 0.5 ns after p2 rises
# The enable from p2 is timed as the clock reaching the output. Its delay on transistors is held
# by the select_timing bench.
set_output_delay -max -0.5 -clock p2 [get_ports {sp sz sn}]
set_output_delay -min 0.0 -clock p2 [get_ports {sp sz sn}]
# a decision 0.3 ns before p2's rise is due at the drivers 0.5 ns after that same rise
set_multicycle_path 0 -setup -from [get_ports {outh outl}] -to [get_ports {sp sz sn}]

# stage code and corrected code, due a fifth of a period after their edges
set_output_delay [expr {0.8 * $period}] -clock p2 [get_ports {d1 d0}]
set_output_delay [expr {0.8 * $period}] -clock clk [get_ports {code[*]}]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
