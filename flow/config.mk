export DESIGN_NAME     = essgmf_seq
export DESIGN_NICKNAME = essgmf_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ESSGMF_ROOT)/rtl/essgmf_seq.sv
export SDC_FILE           = $(ESSGMF_ROOT)/flow/essgmf_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, and that limit binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS   = $(ESSGMF_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ESSGMF_ROOT)/flow/fastroute.tcl

# FILL
# Filler cells only, because the router does not see cells placed after it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
