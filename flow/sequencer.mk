export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# CORNERS
# The flow repairs at both corners, and keeps some hold margin at the fast one.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
