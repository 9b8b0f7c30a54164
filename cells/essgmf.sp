* essgmf: the IP with its control drivers
.subckt essgmf vdd vss inp inn outp outn vcm iref en qfg_rst bias_ok trim2 trim1 trim0

* DRIVERS
xen en_in en vdd vss sg13g2_buf_1
xenb enb en vdd vss sg13g2_inv_1
xrs rst qfg_rst vdd vss sg13g2_buf_1
xrsb rstb qfg_rst vdd vss sg13g2_inv_1

xcore vdd vss inp inn outp outn vcm iref en_in enb rst rstb bias_ok trim2 trim1 trim0 essgmf_core

.ends essgmf
