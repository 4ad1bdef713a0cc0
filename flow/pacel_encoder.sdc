# pacel_encoder constraints
current_design pacel_encoder

# 64 MHz
set period 15.625
create_clock -name clk -period $period [get_ports clk]

# Host word and power-down
# Both come from the host's registers on the same clock. 5.0 ns late is the host's
# clock-to-output and its wire across the SoC, a third of the period; 0.5 ns early is
# its fastest clock-to-output with a short wire, which is what hold must see.
# pd is asynchronous to us by definition and enters a two-flop synchroniser, but the
# host that drives it is clocked here, so its first stage is timed like d.
set host_inputs [get_ports {d[*] pd}]
set_input_delay -max 5.0 -clock clk $host_inputs
set_input_delay -min 0.5 -clock clk $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs

# Asynchronous reset
# rst_n has no timing relation to clk. After a release close to a clock edge each register
# either keeps its reset value or loads that same value: pd_sync and the loop, its pointers
# and e1/e2 are held in power-down by pd_sync, which resets high. pd_meta is the
# synchroniser's first stage and takes pd whichever way it goes, and d_q's word is not
# used until pd_sync falls. So recovery and removal are not checked.
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# Element enables to the analog latches
# e1/e2 launch on the rising edge and the latches take them on the falling edge half a
# period later. The timing budget asks for 6 ns of setup and 6 ns of hold at that edge, at
# both corners. It covers the latch clock driver, which this flow does not see (CLK to its
# falling edge 0.15 ns at ff 85 C 1.98 V, latch_tran, schematic), and the latches' own
# setup. Setup leaves 7.8125 - 6 = 1.81 ns for our clock tree, clock-to-output and the
# wire. The 6 ns hold holds by construction, because nothing moves before the next rising edge.
set_output_delay -max 6.0 -clock clk -clock_fall [get_ports {e1[*] e2[*]}]
set_output_delay -min -6.0 -clock clk -clock_fall [get_ports {e1[*] e2[*]}]

# The latches are transparent while their clock is low, so they close again on the next
# rising edge, and the outputs launched by that edge must not reach them first. Their clock
# rises 0.19 ns after CLK at ff 85 C 1.98 V (latch_tran, schematic), the corner where our
# outputs move earliest. We hold e1/e2 for 0.3 ns after the rising edge, which leaves 0.1 ns
# for the latches' pass gates to turn off.
set_output_delay -min -0.3 -clock clk -add_delay [get_ports {e1[*] e2[*]}]

# Each enable drives one latch's three data inverters (about 7 um of gate, ~10 fF) and
# ~20 fF of wire to the latch row.
set_load 0.03 [get_ports {e1[*] e2[*]}]

# 5% derate on every delay, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
