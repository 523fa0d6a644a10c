# ---------------------------------------------------------------------------
# constraint.sdc    Clocks and port budgets of the controller
# ---------------------------------------------------------------------------

current_design gemlin_ctrl

# No host clock frequency is specified, so hclk is held to the fastest
# ref/4 clock, 140 MHz
set ref_period  [expr {1000.0 / 560.0}]
set clk4_period [expr {4.0 * $ref_period}]
set host_period [expr {1000.0 / 140.0}]
set io_fraction 0.2

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

create_clock -name ref_clk -period $ref_period  [get_ports ref_clk]
create_clock -name hclk    -period $host_period [get_ports hclk]

# The tree builder crashes on a generated clock at the divider's own output,
# so clock_root.tcl buffers that output after synthesis (as clk4_root1) and
# clk4 is created on the buffer. The divider's Q serves only until then.
set divider [get_pins -quiet clk4_root*/X]
if {![llength $divider]} {
  set divider [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_dfrbp*" *prescale*1*] \
                 -filter "direction == output"]
}
create_generated_clock -name clk4 -source [get_ports ref_clk] -divide_by 4 $divider

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Exceptions
# ---------------------------------------------------------------------------

set_clock_groups -name domains -asynchronous -group {ref_clk clk4} -group {hclk}

# The ref/4 domain leaves reset on a ref_clk edge while the divider, reset
# with it, holds clk4 low for two more ref_clk cycles. The last clk4 edge
# came at least two cycles before the release, so removal is checked there.
set_multicycle_path -hold -start 2 -from [get_clocks ref_clk] -to [get_clocks clk4]

# rst_n, ref_ok and hrst_n assert their resets at once and release them
# through reset synchronisers. ref_ok also reaches the host side through a
# two-flop synchroniser.
set_false_path -from [get_ports {rst_n ref_ok hrst_n}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set_input_delay  [expr {$io_fraction * $clk4_period}] -clock clk4 [get_ports {s[*] win_hi win_lo near}]
set_output_delay [expr {$io_fraction * $clk4_period}] -clock clk4 [get_ports {en preset start band[*] locked}]
set_input_delay  [expr {$io_fraction * $host_period}] -clock hclk [get_ports {addr[*] wdata[*] wr}]
set_output_delay [expr {$io_fraction * $host_period}] -clock hclk [get_ports {rdata[*]}]
