export DESIGN_NAME     = samref_seq
export DESIGN_NICKNAME = samref_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SAMREF_ROOT)/rtl/samref_sync.sv $(SAMREF_ROOT)/rtl/samref_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAMREF_ROOT)/flow/samref_seq.sdc

# TIMING CORNERS
# The kit has no view at 125 C or at 1.98 V. The slow corner is taken at 1.60 V
# in two views, 100 C and -40 C (the analog slow_cold corner), and the fast one
# at -40 C and 1.95 V. The flow repairs all three.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS             = slow_hot slow_cold fast
export SLOW_HOT_LIB_FILES  = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES      = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN   = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
