* SEQUENCER AS KIT CELLS
* essgmf_seq synthesized by Yosys onto the kit's cells at typical (make gates), not
* the placed and routed netlist. vseqdd only measures its share of the vdd pin.
.include ../build/seq/essgmf_seq.sp
xseq clk en bias_ok qfg_rst ready vddseq vss essgmf_seq
vseqdd vdd vddseq 0

* CLOCK
* 16 MHz with 1 ns edges through 50 Ohm
vclk clkp 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clkp clk 50
cclk clk 0 5f
