* essgmf: the IP with its control drivers
.subckt essgmf vdd vss inp inn outp outn vcm iref en qfg_rst bias_ok trim2 trim1 trim0

* DRIVERS
xen en_in en vdd vss sg13g2_buf_1
xenb enb en vdd vss sg13g2_inv_1
* The QFG gates are tied here, on the always-on supply, whenever the sequencer is
* held in reset (en and bias_ok not both high). Its own qfg_rst can't be trusted
* then, because its supply is switched off or still coming up.
xhold seq_hold en_in bias_ok vdd vss sg13g2_nand2_1
xrs rst seq_hold qfg_rst vdd vss sg13g2_or2_1
xrsb rstb seq_hold qfg_rst vdd vss sg13g2_nor2_1

xcore vdd vss inp inn outp outn vcm iref en_in enb rst rstb bias_ok trim2 trim1 trim0 essgmf_core

.ends essgmf
