essgmf model parameters: power-down, bias start-up and release
.param trim=4

* SUPPLY AND CONTROLS
* the reference fixture has its own supply, and iref is counted at its pin
vdd vdd 0 {vdd}
vss vss 0 0
vfix vddfix 0 {vdd}
ven enp 0 pulse(0 {vdd} 4u 1n 1n 1 2)
ren enp en 1k
vqr qrp 0 pulse({vdd} 0 8u 1n 1n 1 2)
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

.control
save v(vdd) v(outp) v(outn) v(vcm) v(bias_ok) i(vdd) i(viref)
tran 5n 9u
let isup=-i(vdd)+i(viref)
let vout_cm=(v(outp)+v(outn))/2

* POWER-DOWN
meas tran i_pd avg isup from=3u to=4u
meas tran v_out_pd avg vout_cm from=3u to=4u
meas tran v_cm_pd avg v(vcm) from=3u to=4u

* BIASED
meas tran i_on avg isup from=7.5u to=8u
meas tran v_cm avg v(vcm) from=7.5u to=8u
meas tran v_out avg vout_cm from=7.5u to=8u

* START-UP
* enable rises at 4 us. The supply current overshoots while the nodes charge, so the
* bias is timed by bias_ok alone.
meas tran vsupply avg v(vdd) from=0 to=4u
let half_vdd=vsupply/2
meas tran t_ok_abs when v(bias_ok)=half_vdd rise=1 from=4u
let cm_90=v_out_pd+0.9*(v_out-v_out_pd)
meas tran t_cm90_abs when vout_cm=cm_90 cross=1 from=4u
let t_ok=t_ok_abs-4u
let t_cm90=t_cm90_abs-4u

* RELEASE
* qfg_rst falls at 8 us; the largest common-mode excursion in the next 1 us
let cm_after=vout_cm-v_out
meas tran step_hi max cm_after from=8u to=9u
meas tran step_lo min cm_after from=8u to=9u
print i_pd v_out_pd v_cm_pd i_on v_cm v_out t_ok t_cm90 step_hi step_lo
.endc
.end
