# beryl_logic2: the two-lane slice's logic (two beryl_lanectl and the shared loop's arbiter), timing
# constraints for the same flow as beryl_logic's (flow/config.mk with BERYL_TOP = beryl_logic2, `make
# flow-lanes2`) and for its OpenSTA runs at slow and fast. Every budget is beryl_logic's
# (flow/beryl_logic.sdc gives each one's reason), applied to each lane's ports (suffix _a and _b) and to
# the slice's own: the register bus with reg_lane, the refusals, and the shared loop's controls. Times in
# ns, loads in pF.

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
set sta_only [expr {[info exists ::beryl_sta_only] && $::beryl_sta_only}]

# ---- clocks: clk (the 125 MHz reference), each lane's recovered word clock, the shared PFD's outputs
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name clk250_a -period 4.0 [get_ports clk250_a]
create_clock -name clk250_b -period 4.0 [get_ports clk250_b]
create_clock -name pfd_up -period 6.0 [get_ports up]
create_clock -name pfd_dn -period 6.0 [get_ports dn]
# each lane's forwarded 125 MHz word clock (q80_valid), only in the timing-only sessions, as for beryl_logic
if {$sta_only} {
  create_generated_clock -name clk125w_a -source [get_ports clk250_a] -divide_by 2 [get_ports q80_valid_a]
  create_generated_clock -name clk125w_b -source [get_ports clk250_b] -divide_by 2 [get_ports q80_valid_b]
}
if {$tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- crossings: beryl_logic's (each synchronised in beryl_lanectl), for each lane, and each lane's
# word-clock count for lock detect (beryl_wordmon: a Gray count through two flops a bit into clk); the two
# lanes' word clocks are unrelated to each other and to clk
if {$sta_only} {
  set group_a {clk250_a clk125w_a}
  set group_b {clk250_b clk125w_b}
} else {
  set group_a {clk250_a}
  set group_b {clk250_b}
}
set_clock_groups -asynchronous -group {clk} -group $group_a -group $group_b -group {pfd_up} -group {pfd_dn}

# ---- asynchronous inputs: reset and each lane's comparator, into two-flop synchronisers only
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {rst_n cmp_a cmp_b}]
set_false_path -hold -from [get_ports {rst_n cmp_a cmp_b}]

# ---- ports: drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ---- budgets
# the register bus (with reg_lane), a host in the clk domain
set reg_in [get_ports {reg_lane[*] reg_addr[*] reg_wdata[*] reg_we reg_re}]
set_input_delay -clock clk -max 3.0 $reg_in
set_input_delay -clock clk -min 0.3 $reg_in
set_output_delay -clock clk -max 3.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {reg_rdata[*]}]
# each lane's controls and the slice's levels (the refusals; sel, refoff, rstref and grant to refsel and div40)
set lane_out [get_ports {calclk_* trim_*[*] code_*[*] icp_*[*] en_* rstdiv_* half_* idle_* locked_* \
                         refused[*] sel refoff rstref grant[*]}]
set_output_delay -clock clk -max 2.0 $lane_out
set_output_delay -clock clk -min 0.0 $lane_out
# each lane's recovered data from its demux15
foreach k {a b} {
  set_input_delay -clock clk250_$k -max 2.5 [get_ports "q_$k\[*\]"]
  set_input_delay -clock clk250_$k -min 1.3 [get_ports "q_$k\[*\]"]
}
# each lane's q80 against its forwarded word clock (timing-only sessions), or against its clk250 (the flow)
foreach k {a b} {
  if {$sta_only} {
    set_output_delay -clock clk125w_$k -clock_fall -max 3.0 [get_ports "q80_$k\[*\]"]
    set_output_delay -clock clk125w_$k -clock_fall -min -3.0 [get_ports "q80_$k\[*\]"]
    set_multicycle_path -hold 1 -start -from [get_clocks clk250_$k] -to [get_ports "q80_$k\[*\]"]
  } else {
    set_output_delay -clock clk250_$k -max 1.5 [get_ports "q80_$k\[*\] q80_valid_$k"]
    set_output_delay -clock clk250_$k -min 0.0 [get_ports "q80_$k\[*\] q80_valid_$k"]
  }
}

# ---- derates: 5% early and late on cells and nets, data and clock paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
