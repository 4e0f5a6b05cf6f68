# taifilt search logic on the kit's stock flow
export DESIGN_NAME = taifilt_cal
export DESIGN_NICKNAME = taifilt_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TAIFILT_ROOT)/rtl/taifilt_cal.sv
export SDC_FILE = $(TAIFILT_ROOT)/flow/constraint.sdc

# The power ring wants a core of 100 um and 20 um of margin
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.4

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
