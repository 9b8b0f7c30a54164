* SEQUENCER AS KIT CELLS
* essgmf_seq synthesized by Yosys onto the kit's cells at typical (make gates), not
* the placed and routed netlist, on its own switched supply. vseqdd only measures
* the share of the vdd pin taken by the sequencer, its switch and its ready gate.
.include ../build/seq/essgmf_seq.sp
.include ../cells/seq_supply.sp
xseq clk en seq_bias_ok seq_qfg_rst seq_ready vddseq vss essgmf_seq
xseqsup vddsw vss en seq_bias_ok vddseq seq_ready ready seq_supply
vseqdd vdd vddsw 0

* CLOCK DETECTOR
* on the always-on supply, with its own share of the vdd pin in vdetdd
.include ../cells/clock_detect.sp
xclkdet vdddet vss en clk bias_ok seq_qfg_rst seq_bias_ok qfg_rst clock_detect
vdetdd vdd vdddet 0
