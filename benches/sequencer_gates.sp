* SEQUENCER AS KIT CELLS
* essgmf_seq synthesized by Yosys onto the kit's cells at typical (make gates), not
* the placed and routed netlist, on its own switched supply. vseqdd only measures
* the share of the vdd pin taken by the sequencer, its switch and its ready gate.
.include ../build/seq/essgmf_seq.sp
.include ../cells/seq_supply.sp
xseq clk en bias_ok qfg_rst seq_ready vddseq vss essgmf_seq
xseqsup vddsw vss en bias_ok vddseq seq_ready ready seq_supply
vseqdd vdd vddsw 0

* CLOCK
* 16 MHz with 1 ns edges through 50 Ohm
vclk clkp 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clkp clk 50
cclk clk 0 5f
