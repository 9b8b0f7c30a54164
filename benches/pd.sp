essgmf power-down current
.param trim=4

* SUPPLY AND CONTROLS
* the reference fixture has its own supply, so vdd carries the IP's pin alone
vdd vdd 0 {vdd}
vss vss 0 0
vfix vddfix 0 {vdd}
ven enp 0 0
ren enp en 1k
vt2 t2p 0 {vdd*floor(trim/4)}
vt1 t1p 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0p 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2p trim2 1k
rt1 t1p trim1 1k
rt0 t0p trim0 1k
xref vddfix irefm ref_mirror
viref irefm iref 0

* SIGNAL
vsp sigp 0 0
vsn sign 0 0
xin vcm inp inn sigp sign input_source

* DUT
xdut vdd vss inp inn outp outn vcm iref en qfg_rst bias_ok trim2 trim1 trim0 essgmf
cop outp vss 0.5p
con outn vss 0.5p
rvcm vcm vss 1meg

.include sequencer_gates.sp
.include fixture.sp
.include ip.sp

.control
save v(vdd) i(vdd) i(viref) i(vseqdd) v(qfg_rst) v(ready)
tran 20n 4u

* LEAKAGE
* Taken from a transient, because a failed operating point falls back to one silently.
* Both windows hold a whole number of clock periods. The run is short, because the
* sequencer's cells take about 15 minutes for 10 us at slow_cold.
meas tran vsupply avg v(vdd) from=2u to=4u
meas tran idd avg i(vdd) from=2u to=4u
meas tran iref avg i(viref) from=2u to=4u
meas tran iseq avg i(vseqdd) from=2u to=4u
meas tran idd_early avg i(vdd) from=1u to=2u
let idd_ua=-idd*1e6
let iref_ua=iref*1e6
let i_ua=idd_ua+iref_ua
let iseq_ua=iseq*1e6
let idd_early_ua=-idd_early*1e6
print i_ua idd_ua iref_ua iseq_ua idd_early_ua

* SEQUENCER STATE
* qfg_rst must stay high and ready low throughout
meas tran rst_min min v(qfg_rst) from=1u to=4u
meas tran ready_max max v(ready) from=1u to=4u
let qfg_rst_low=rst_min lt vsupply/2
let ready_high=ready_max gt vsupply/2
print qfg_rst_low ready_high
.endc
.end
