# ---------------------------------------------------------------------------
# clock_root.tcl    Buffer after the ref/4 divider
# ---------------------------------------------------------------------------

set divider [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_dfrbp*" *prescale*1*] -filter "direction == output"]
if {[llength $divider] != 1} {
  error "expected one ref/4 divider output, found [llength $divider]"
}

# Only the clock pins move to the buffer, so the counter's own feedback stays
# on the register output and never becomes a clock-as-data path
set divided [get_nets -of_objects $divider]
set sinks [get_pins -of_objects $divided -filter "direction == input && is_register_clock"]
if {![llength $sinks]} {
  error "the ref/4 divider drives no register clock pin"
}
set buffer [insert_buffer -net $divided -load_pins $sinks -buffer_cell sg13g2_buf_1 -buffer_name clk4_root]

# The tree builder skips a clock net whose driver is a buffer from timing
# repair (CTS-0105), so the buffer is marked as part of the netlist.
[[ord::get_db_block] findInst [get_full_name $buffer]] setSourceType NETLIST

# Read the constraints again so that clk4 moves to the buffer
read_sdc $::env(SDC_FILE)
