# OpenROAD flow settings for sar_dwa_controller on sky130hd

export DESIGN_NAME     = sar_dwa_controller
export DESIGN_NICKNAME = controller
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CONTROLLER_ROOT)/rtl/sar_dwa_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CONTROLLER_ROOT)/rtl/controller.sdc

export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
