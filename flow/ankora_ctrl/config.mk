# Ankora control logic, ORFS configuration

export DESIGN_NAME = ankora_ctrl
export PLATFORM = ihp-sg13g2

ANKORA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(ANKORA_ROOT)/rtl/ankora_ctrl.sv
export SDC_FILE = $(ANKORA_ROOT)/flow/ankora_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps for the COMP to SEL budget, the tightest path, not for the clock period.
export ABC_CLOCK_PERIOD_IN_PS = 15000

# Kit Liberty at every corner
# The platform carries an older revision of the same views, and tools/flow.py times with the kit's.
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Decap cells placed as fill after routing can clash with the wires, so the fill is plain filler.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
