# apus_ctrl with 64 sites on sky130hd

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NICKNAME = apus_ctrl64
export VERILOG_TOP_PARAMS = SITES 64

# Size the core for about 40 % utilization. Synthesis gives about 8,600 um^2 with the scan counters, which
# would fill more than the whole of the 8-site core.
export DIE_AREA = 0 0 166 166
export CORE_AREA = 10 10 156 156
