essgmf supply power, enabled, with the sequencer running
.param trim=4

* SUPPLY AND CONTROLS
* the reference fixture has its own supply, so vdd carries the IP's pin alone
vdd vdd 0 {vdd}
vss vss 0 0
vfix vddfix 0 {vdd}
ven enp 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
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

.include sequencer.sp
.include clock.sp
.include fixture.sp
.include ip.sp

.control
save v(vdd) i(vdd) i(viref) v(ready) v(bias_ok)
tran 10n 5.8u

* READY
* enable rises at 0.5 us; ready must rise, or the measures fail and void the run
meas tran vsupply avg v(vdd) from=0 to=0.5u
let half=vsupply/2
meas tran t_ok when v(bias_ok)=$&half rise=1 from=0.5u
meas tran t_rdy when v(ready)=$&half rise=1 from=0.5u
let t_bias_ok_us=(t_ok-0.5u)*1e6
let t_ready_us=(t_rdy-0.5u)*1e6

* AVERAGES
* Two refresh periods of 24 clocks from 0.25 us after ready, and each period
* alone to show that the current has settled
let window_start=t_rdy+0.25u
let window_mid=window_start+1.5u
let window_end=window_start+3u
if window_end > 5.8u
  echo "Error: the averaging window ends after the run"
end
meas tran idd avg i(vdd) from=$&window_start to=$&window_end
meas tran iref avg i(viref) from=$&window_start to=$&window_end
meas tran idd_first avg i(vdd) from=$&window_start to=$&window_mid
meas tran idd_second avg i(vdd) from=$&window_mid to=$&window_end
let idd_ua=-idd*1e6
let iref_ua=iref*1e6
let p_filter_uw=vsupply*(idd_ua+iref_ua)
let drift_pct=100*(idd_first/idd_second-1)
let window_start_us=window_start*1e6
print t_bias_ok_us t_ready_us window_start_us idd_ua iref_ua p_filter_uw drift_pct
.endc
.end
