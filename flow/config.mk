# sonde_digital on the kit's stock flow, sky130hd
export DESIGN_NAME = sonde_digital
export DESIGN_NICKNAME = sonde_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(SONDE_ROOT)/rtl/sonde_digital.sv
export SDC_FILE = $(SONDE_ROOT)/flow/sonde_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# time both ends of the range; 125 C and 1.98 V lie just past the kit's hd Liberty (100 C, 1.95 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# map the decimator's clock gate onto the kit's dlclkp
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# 1 MHz needs no strong clock tree: small buffers and large clusters keep its power down
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 100
