export LECOR_FLOW      := $(abspath $(dir $(DESIGN_CONFIG)))
export LECOR_ROOT      := $(abspath $(LECOR_FLOW)/..)

export DESIGN_NAME      = lecor_ctrl
export DESIGN_NICKNAME  = lecor_ctrl
export PLATFORM         = sky130hd

export VERILOG_FILES    = $(sort $(wildcard $(LECOR_ROOT)/rtl/*.sv))
export SDC_FILE         = $(LECOR_FLOW)/lecor_ctrl.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
# yosys's own adders, as abc on sky130hd turns the counters' adders into slow ripple chains
export SYNTH_ARGS       = -noabc
# no half-adder cells, which chain the counter's carries
export ADDER_MAP_FILE  :=

# corners
# The supply is 1.8 V +-5 % (1.71 to 1.89 V) from -40 to 125 C. The slow corner is ss at 1.60 V, the highest ss
# supply below 1.71 V with a library at both temperature ends. At 1.60 V the cells are slower at -40 C than at
# 100 C, so the cold library is the slower one and 125 C lies on its fast side. The fast corner is ff at 1.95 V,
# the first supply above 1.89 V, at -40 C where a flop's clock to output is shortest.
LECOR_LIB              := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LECOR_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(LECOR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# synthesis maps against the slow library, where the counter's 481 MHz binds (the platform names the typical one)
override export LIB_FILES := $(SLOW_LIB_FILES)
# cells with three or four series PMOS take 0.9 to 1.5 ns at the slow corner, a nand2 0.23 ns
LECOR_SLOW_CELLS       := or3 or3b or4 or4b or4bb nor4 nor4b nor4bb a2111o a2111oi o2111a o2111ai mux2
export DONT_USE_CELLS  += $(foreach cell,$(LECOR_SLOW_CELLS),sky130_fd_sc_hd__$(cell)_*)

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# routing, seed fixed
export OR_SEED          = 7

# per-corner slack after routing, with the extracted parasitics
export POST_FINAL_REPORT_TCL = $(LECOR_FLOW)/slack.tcl
