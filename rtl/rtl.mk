PDK_ROOT ?= /opt/pdk

RTL_CELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_SOURCES  := rtl/essgmf_seq_cosim.sv rtl/essgmf_seq.sv
RTL_CELLS    := $(RTL_CELL_DIR)/sg13g2_stdcell.v $(RTL_CELL_DIR)/sg13g2_udp.v
RTL_VVP      := build/rtl/essgmf_seq.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

# The wrapper must be the only root, because the shim attaches to the first
# top-level module it finds. The kit model prints a "sorry" line for every
# ifnone path, which is harmless as specify timing is not simulated.
$(RTL_VVP): $(RTL_SOURCES) $(RTL_CELLS)
	@mkdir -p $(@D)
	iverilog -g2012 -s essgmf_seq_cosim -o $@ $(RTL_SOURCES) $(RTL_CELLS)
