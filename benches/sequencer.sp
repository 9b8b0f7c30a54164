* SEQUENCER
* essgmf_seq runs in Icarus through d_cosim; one 0.6 V threshold, since a clock edge
* between two thresholds would read as X and clock the flip-flops twice
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essgmf_seq.vvp"]
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model to_analog_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n
aseqin [clk en seq_bias_ok] [clk_d en_d bias_ok_d] to_digital
aseq [clk_d en_d bias_ok_d] [qfg_rst_n_d ready_d] seq_cosim
* qfg_rst comes out of the wrapper inverted, so that the starting operating point,
* taken before the model has run, has the QFG switches closed
aseqrst [qfg_rst_n_d] [seq_qfg_rst] to_analog_inverted
aseqrdy [ready_d] [seq_ready] to_analog

* SWITCHED SUPPLY
* the switch has no load here, since the model has no supply, but ready passes the
* same gate as in silicon
.include ../cells/seq_supply.sp
xseqsup vdd vss en seq_bias_ok vddseq seq_ready ready seq_supply

* CLOCK DETECTOR
* The clock itself comes from each bench (clock.sp, or its own). vdetdd carries the
* detector's share of the vdd pin.
.include ../cells/clock_detect.sp
xclkdet vdddet vss en clk bias_ok seq_qfg_rst seq_bias_ok qfg_rst clock_detect
vdetdd vdd vdddet 0
