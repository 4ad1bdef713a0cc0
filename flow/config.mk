# pacel_encoder on sky130hd through the stock ORFS flow (flow/run.sh passes PACEL_ROOT)
export DESIGN_NAME     = pacel_encoder
export DESIGN_NICKNAME = pacel_encoder
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PACEL_ROOT)/rtl/pacel_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PACEL_ROOT)/flow/pacel_encoder.sdc

# Timing closure at both library corners
# At 1.60 V the cells are slower cold than hot (a dfstp_1 into 30 fF: 1.56 ns at -40 C,
# 1.31 ns at 100 C), so ss -40 C 1.60 V is the slow corner, 20 mV below the macro's
# 1.62 V. The fastest view, ff -40 C 1.95 V, is 30 mV short of 1.98 V.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# No set flops
# e1/e2 reset to the mid-scale pattern, so some of them would be set flops, and a set flop's
# clock-to-output at the slow corner (1.5 ns) alone nearly fills the 1.81 ns that the latches'
# setup leaves. Synthesis then builds them from reset flops with an inverter each side.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* \
                         sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*

# Synthesis for the slow corner
# ABC sees only the typical library, where the cells are about 2.1 times faster than at
# ss -40 C 1.60 V, so it gets a 6 ns period in place of 15.625 ns. The kit's adder cells
# (fa, ha) are slow at that corner and sit in the loop's mod-6 and divide-by-6 chain,
# which missed the period by 0.37 ns with them.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 6000

# Buffers on the inputs only
# An output buffer costs 0.27 ns of the 1.81 ns that the latches' setup leaves, so the last
# gate drives the wire to the latch row itself.
export BUFFER_PORTS_ARGS = -inputs

# Repair hold with 0.1 ns to spare, so that the routed wires do not eat it
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 700 cells after repair; at 50% the die (0.0092 mm2) stays inside the encoder's
# 0.01 mm2 of the area budget (40% gave 0.0115 mm2)
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60

# Slack at each corner, written by the final step into its reports folder
export POST_FINAL_REPORT_TCL = $(PACEL_ROOT)/flow/corner_slack.tcl
