# ---------------------------------------------------------------------------
# constraint.sdc    timing budgets of decflash_cal, 50 MHz
# ---------------------------------------------------------------------------

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# OpenSTA takes one of -early and -late a command.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Port loads
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {rst_n decision[*]}]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

# The latches fire on the rising edge of clk, which reaches them through
# the converter's own clock buffer about 0.2 to 0.6 ns after the pin; the
# budgets below count from the pin's edge, so that delay only moves the
# decisions later inside them. The falling-edge registers capture the SR
# latch outputs. A latch near its null regenerates slowly,
# so the latches are given 6 ns from the rising edge to resolve, which
# leaves about 4 ns of the high phase for the wire and the register's setup.
# Their outputs cannot move before 0.5 ns, the StrongARM's fastest decision.
set_input_delay -max 6.0 -clock clk [get_ports {decision[*]}]
set_input_delay -min 0.5 -clock clk [get_ports {decision[*]}]

# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

# rst_n is asserted asynchronously and released through the two-register
# synchroniser. Its release is still budgeted as a signal from a register
# on clk outside the macro, so that recovery and removal are timed.
set_input_delay -max 10.0 -clock clk [get_ports rst_n]
set_input_delay -min 1.0  -clock clk [get_ports rst_n]

# ---------------------------------------------------------------------------
# Trim, cal and done
# ---------------------------------------------------------------------------

# The trim DAC and preamp get the settle cycle after each code change, so
# the outputs are budgeted at half a period, with a wire's worth of hold.
set_output_delay -max [expr {$period / 2.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
