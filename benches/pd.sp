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
.include clock.sp
.include fixture.sp
.include ip.sp

.control
save v(vdd) i(vdd) i(viref) i(vseqdd) i(vdetdd) v(xdut.rst) v(xdut.rstb) v(ready) v(bias_ok) v(vddseq)
tran 20n 4u

* LEAKAGE
* Taken from a transient, because a failed operating point falls back to one silently.
* Both windows hold a whole number of clock periods. The run is short, because the
* sequencer's cells take about 15 minutes for 10 us at slow_cold.
meas tran vsupply avg v(vdd) from=2u to=4u
meas tran idd avg i(vdd) from=2u to=4u
meas tran iref avg i(viref) from=2u to=4u
meas tran iseq avg i(vseqdd) from=2u to=4u
meas tran idet avg i(vdetdd) from=2u to=4u
meas tran idd_early avg i(vdd) from=1u to=2u
let idd_ua=-idd*1e6
let iref_ua=iref*1e6
let i_ua=idd_ua+iref_ua
let iseq_ua=iseq*1e6
let idet_ua=idet*1e6
let idd_early_ua=-idd_early*1e6
print i_ua idd_ua iref_ua iseq_ua idet_ua idd_early_ua

* GATES AND READY
* The QFG gates must stay tied (rst high, rstb low) and ready low, whatever the
* switched-off sequencer leaves on its outputs
let half=vsupply/2
meas tran rst_min min v(xdut.rst) from=1u to=4u
meas tran rstb_max max v(xdut.rstb) from=1u to=4u
meas tran ready_max max v(ready) from=1u to=4u
meas tran bias_ok_pd max v(bias_ok) from=1u to=4u
meas tran vddseq_pd avg v(vddseq) from=2u to=4u
let gates_open=(rst_min lt half) or (rstb_max gt half)
let ready_high=ready_max gt half
print gates_open ready_high rst_min rstb_max ready_max bias_ok_pd vddseq_pd
.endc
.end
