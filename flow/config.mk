# haglane logic on ASAP7

export PLATFORM        = asap7
export DESIGN_NAME     = haglane_logic
export DESIGN_NICKNAME = haglane

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# synthesise at the slow corner
export CORNER = WC

# repair and time at the slow and fast corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# floorplan
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.65

# Drop the synthesis buffers instead of repairing timing before placement, where wire-load
# estimates make the repair slow and of little use.
export REMOVE_ABC_BUFFERS = 1

# place for wire length only
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Repair timing once, after the clock tree, with the constraints read again there. ORFS has unset
# SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(FLOW_DIR)post_cts.tcl
export HAGLANE_SDC             = $(SDC_FILE)
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1

# The detailed router reuses the pin access points found before global routing, which took
# about 18 CPU minutes and would otherwise be found again.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# no fill and no stage reports
export FILL_CELLS          =
export SKIP_REPORT_METRICS = 1
