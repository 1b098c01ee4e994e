export DESIGN_NAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(YERLO_ROOT)/rtl/controller.sv
export SDC_FILE = $(YERLO_ROOT)/flow/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# slow is the lowest library, fast the highest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export OR_SEED = 7

# long-channel delay and low-power clock cells stall below 1 V at ss
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
  sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 sky130_fd_sc_hd__clkdlybuf4s25_1 \
  sky130_fd_sc_hd__clkdlybuf4s25_2 sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
  sky130_fd_sc_hd__clkinvlp_2 sky130_fd_sc_hd__clkinvlp_4
