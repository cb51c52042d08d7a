# Nasrel logic through the stock OpenROAD flow for ASAP7 ($FLOW_HOME), run by flow/run.py.
# NASREL_ROOT is the project's root, given by run.py on make's command line.

export PLATFORM          = asap7
export DESIGN_NAME       = nasrel_logic
export DESIGN_NICKNAME   = nasrel_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES     = $(sort $(wildcard $(NASREL_ROOT)/rtl/*.sv))
export SDC_FILE          = $(NASREL_ROOT)/flow/constraint.sdc

# Synthesis maps against the slow Liberty; every later step times both corners.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# Hold repaired to 20 ps beyond zero, so that a small change between the flow's
# parasitics and the final extraction leaves no negative hold slack.
export HOLD_SLACK_MARGIN = 20

# A few hundred cells: 40% utilisation leaves room for the hold buffers and routes.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

export SKIP_LAST_GASP    = 1
