# ORFS configuration of the logic (decimator and pointer), sky130hd
# SAUNIFY_ROOT is set by flow/decimator_flow.py
export DESIGN_NAME = saunify_digital
export DESIGN_NICKNAME = saunify_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(SAUNIFY_ROOT)/rtl/saunify_decimator.sv $(SAUNIFY_ROOT)/rtl/saunify_pointer.sv \
	$(SAUNIFY_ROOT)/rtl/saunify_digital.sv
export SDC_FILE = $(SAUNIFY_ROOT)/flow/constraint.sdc

# floorplan
# At 40 % the detailed router sometimes needed its slow stubborn-tile passes,
# which made routing more than twice as long. At 30 % it converged without.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# repair at both corners
# At 1.6 V the cold slow library is slower than the hot one, and the cold
# fast library leaves the least hold slack.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Parasitics come from one nominal extraction, so hold is repaired to 0.2 ns.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
