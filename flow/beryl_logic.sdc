# beryl_logic: timing constraints for the kit's stock OpenROAD flow (flow/config.mk) and for the
# flow bench's own OpenSTA runs at the slow and fast corners (benches/flow.py). Times in ns, loads in pF
# (the kit's Liberty units).
#
# Read by the flow from floorplan on (ideal clocks), again by flow/post_cts.tcl once the clock tree is
# built (::clock_tree_built is 1: clocks propagated), and by the bench's timing runs, one corner a run,
# which also set ::beryl_sta_only to 1: those sessions change no netlist, and only they get the
# forwarded clock clk125w (below).

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
set sta_only [expr {[info exists ::beryl_sta_only] && $::beryl_sta_only}]

# ---- clocks
# clk: the logic's own clock, the 125 MHz reference (rtl/beryl_logic.sv's header).
create_clock -name clk -period 8.0 [get_ports clk]
# clk250: the recovered 250 MHz word clock from the lane's demux15 (the CMOS 1:5).
create_clock -name clk250 -period 4.0 [get_ports clk250]
# pfd_up, pfd_dn: the PFD's outputs clock a 4-bit Gray counter each (beryl_pfdmon) and its reset
# synchroniser. up rises once a reference period (8 ns); dn once a divided-VCO period, 40 VCO periods,
# 7.0 ns at the VCO's highest measured frequency (5.71 GHz at the fast corner, the vco bench). Both are
# constrained at 6.0 ns (a 6.67 GHz VCO), faster than either can run.
create_clock -name pfd_up -period 6.0 [get_ports up]
create_clock -name pfd_dn -period 6.0 [get_ports dn]
# clk125w: the 125 MHz half of clk250 that beryl_demux12 makes: its flop q80_valid toggles on every
# edge of clk250 and leaves the block as the word clock of q80 (a forwarded clock; nothing inside the
# block is clocked by it, and inside it the same net is data, the PRBS checker's valid). Generated on
# the output port, after the port's buffer, not on the divider flop's own output (the signoff help's
# closing page, every-kit traps). It rises on the clk250 edge on which q80 takes a new word.
# Only in the timing-only sessions: in the flow, the resizer, buffering that net, fails to trace it
# and the timer then stops on an assertion (docs/failures/flow-forwarded-clock-resizer-crash.md);
# there q80 and q80_valid have a plain budget against clk250 instead (below).
if {$sta_only} {
  create_generated_clock -name clk125w -source [get_ports clk250] -divide_by 2 [get_ports q80_valid]
}

if {$tree_built} {
  set_propagated_clock [all_clocks]
}

# Jitter and margin on every clock: 0.2 ns for setup, 0.05 ns for hold.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- crossings between the clocks, each synchronised in the RTL (rtl/beryl_logic.sv's header lists
# them), so the clocks are asynchronous groups; clk125w is clk250's own division and shares its group.
#   clk -> clk250: the PRBS counters' clear, a toggle through two flops (beryl_pulsesync u_clear); the
#                  snapshot's request, two flops (beryl_snapshot u_snap, its beryl_sync2 u_req).
#   clk250 -> clk: the PRBS counts (72 bits) by request and acknowledge (beryl_snapshot u_snap: the
#                  acknowledge through two flops, beryl_sync2 u_ack; the held value is static while clk
#                  copies it); in_sync through two flops (beryl_sync2 u_sync_prbs).
#   pfd_up -> clk, pfd_dn -> clk: the 4-bit Gray counts, one bit changing an edge, through two flops a bit
#                  (beryl_pfdmon, its beryl_sync2 u_up_sync and u_dn_sync).
#   Nothing passes from clk into pfd_up or pfd_dn, nor between pfd_up and pfd_dn.
if {$sta_only} { set group250 {clk250 clk125w} } else { set group250 {clk250} }
set_clock_groups -asynchronous -group {clk} -group $group250 -group {pfd_up} -group {pfd_dn}

# ---- asynchronous inputs: each reaches only two-flop synchronisers, so no clock checks its arrival;
# a bound of 4 ns on the data path alone keeps each from wandering far (no hold check).
#   rst_n: the reset synchronisers of every domain (beryl_rstsync u_rstc, u_rst250, and in beryl_pfdmon
#          u_rst_up, u_rst_dn), on their flops' asynchronous clears.
#   cmp:   the StrongARM's decision into two flops (beryl_termcal, its beryl_sync2 u_cmp).
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {rst_n cmp}]
# the same two inputs: no hold check on an asynchronous input
set_false_path -hold -from [get_ports {rst_n cmp}]

# ---- ports: drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
# the kit's Liberty gives a fanout limit of 8; the SDC states it for the flow's repair too
set_max_fanout 8 [current_design]

# ---- input and output budgets, from each port's clock at the port
# Register bus (reg_addr, reg_wdata, reg_we, reg_re in; reg_rdata out), a host in the clk domain: it
# sends within 3.0 ns of clk's edge and holds 0.3 ns past it; it needs reg_rdata 3.0 ns before the
# next edge (its set-up and the wires) and holds nothing past the edge.
set reg_in [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re}]
set_input_delay -clock clk -max 3.0 $reg_in
set_input_delay -clock clk -min 0.3 $reg_in
set_output_delay -clock clk -max 3.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {reg_rdata[*]}]

# Lane controls (calclk, trim, code, icp, en, rstdiv, half, idle, locked, and the reference loop's refoff and
# rstref, its power controller's registered levels to div40's rail switch and reset): levels that the lane's
# blocks take whenever they come (calclk clocks the StrongARM, whose answer comes back on cmp through a
# synchroniser); a budget of 2.0 ns of the 8 ns for the wires to the blocks, nothing held.
set lane_out [get_ports {calclk trim[*] code[*] icp[*] en rstdiv half idle locked refoff rstref}]
set_output_delay -clock clk -max 2.0 $lane_out
set_output_delay -clock clk -min 0.0 $lane_out

# Recovered data q[39:0] from demux15, which changes it after clk250 rises: at demux15's pins the word
# is set up at least 1.976 ns before clk250's rising edge and held at least 1.769 ns after it (the
# demux15 bench's dmx15_setup_ns and dmx15_hold_ns, worst of tt, slow and fast, docs/block-benches.md),
# so it changes 1.769 to 2.024 ns after the edge. Budget at the logic's pins, with about 0.47 ns each
# side for the wires between the blocks: 1.3 to 2.5 ns.
set_input_delay -clock clk250 -max 2.5 [get_ports {q[*]}]
set_input_delay -clock clk250 -min 1.3 [get_ports {q[*]}]

# q80[79:0] against the forwarded word clock clk125w (q80_valid): q80 and q80_valid change on the same
# clk250 edge, and the taker samples q80 on q80_valid's falling edge, 4 ns after. Of that half period
# the taker's set-up, hold and wires take 3.0 ns each side, which leaves the block +-1.0 ns of skew
# between q80 and q80_valid at the pins.
if {$sta_only} {
  set_output_delay -clock clk125w -clock_fall -max 3.0 [get_ports {q80[*]}]
  set_output_delay -clock clk125w -clock_fall -min -3.0 [get_ports {q80[*]}]
  # q80 takes a new word only on the clk250 edges on which clk125w rises (beryl_demux12 loads q80 when
  # second is 1, the edge on which q80_valid goes to 1), so the next change after a falling edge of
  # clk125w comes one clk250 period after that edge, not on it: the hold check moves on by one launch
  # cycle.
  set_multicycle_path -hold 1 -start -from [get_clocks clk250] -to [get_ports {q80[*]}]
} else {
  # In the flow: q80 and q80_valid within 2.3 ns of clk250's edge at its port (tree, flop and port
  # buffer), which keeps both paths short; the window between them is judged in the timing-only runs.
  set_output_delay -clock clk250 -max 1.5 [get_ports {q80[*] q80_valid}]
  set_output_delay -clock clk250 -min 0.0 [get_ports {q80[*] q80_valid}]
}

# ---- derates: 5% early and late on cells and nets, data and clock paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
