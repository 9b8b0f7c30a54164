* SEQUENCER
* essgmf_seq runs in Icarus through d_cosim; one 0.6 V threshold, since a clock edge
* between two thresholds would read as X and clock the flip-flops twice
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essgmf_seq.vvp"]
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model to_analog_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n
aseqin [clk en bias_ok] [clk_d en_d bias_ok_d] to_digital
aseq [clk_d en_d bias_ok_d] [qfg_rst_n_d ready_d] seq_cosim
* qfg_rst comes out of the wrapper inverted, so that the starting operating point,
* taken before the model has run, has the QFG switches closed
aseqrst [qfg_rst_n_d] [qfg_rst] to_analog_inverted
aseqrdy [ready_d] [seq_ready] to_analog

* SWITCHED SUPPLY
* the switch has no load here, since the model has no supply, but ready passes the
* same gate as in silicon
.include ../cells/seq_supply.sp
xseqsup vdd vss en bias_ok vddseq seq_ready ready seq_supply

* CLOCK
* 16 MHz with 1 ns edges through 50 Ohm
vclk clkp 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clkp clk 50
cclk clk 0 5f
