essgmf supply power, enabled
.param trim=4

* SUPPLY AND CONTROLS
* the reference fixture has its own supply, so vdd carries the IP's pin alone
vdd vdd 0 {vdd}
vss vss 0 0
vfix vddfix 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k
vqr qrp 0 {vdd}
rqr qrp qfg_rst 1k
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

.include fixture.sp
.include ip.sp

.control
save v(vdd) i(vdd) i(viref)
tran 10n 5u

* AVERAGES
* enabled from time zero, averaged over the last 2 us
meas tran vsupply avg v(vdd) from=3u to=5u
meas tran idd avg i(vdd) from=3u to=5u
meas tran iref avg i(viref) from=3u to=5u
meas tran idd_early avg i(vdd) from=1u to=2u
let idd_ua=-idd*1e6
let iref_ua=iref*1e6
let p_uw=vsupply*(idd_ua+iref_ua)
let drift_pct=100*(idd_early/idd-1)
print idd_ua iref_ua p_uw drift_pct
.endc
.end
