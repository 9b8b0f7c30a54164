essgmf wake-up with a 200 kHz tone and the sequencer
.param trim=4

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven enp 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren enp en 1k
vt2 t2p 0 {vdd*floor(trim/4)}
vt1 t1p 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0p 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2p trim2 1k
rt1 t1p trim1 1k
rt0 t0p trim0 1k
xref vdd iref ref_mirror

* SIGNAL
* 200 mVpp differential at 200 kHz, applied before enable
vsp sigp 0 sin(0 50m 200k)
vsn sign 0 sin(0 -50m 200k)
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
save v(outp) v(outn) v(qfg_rst) v(ready) v(vdd)
tran 5n 21u

* RELEASE AND READY
* enable rises at 1 us; both edges must come, or the measures fail and void the run
meas tran vsupply avg v(vdd) from=0 to=1u
let half=vsupply/2
meas tran t_rel when v(qfg_rst)=$&half fall=1 from=1u
meas tran t_rdy when v(ready)=$&half rise=1 from=1u
let t_release_us=(t_rel-1u)*1e6
let t_ready_us=(t_rdy-1u)*1e6
print t_release_us t_ready_us

* WAKE WINDOWS
* from 5 us and 2 us after enable, and from ready
let wake_vd=v(outp)-v(outn)
let wake_vc=(v(outp)+v(outn))/2
wrdata wake_wave.txt wake_vd wake_vc v(qfg_rst) v(ready)
let wake_starts=vector(3)
let wake_starts[0]=6u
let wake_starts[1]=3u
let wake_starts[2]=t_rdy
let wake_end=21u
let wake_period=5u
let wake_step=0.25u
.endc
.include measure/wake.sp
.control
let amp_err_db=wake_amp[0]
let cm_err_mv=wake_cm[0]
let amp_err_2us_db=wake_amp[1]
let cm_err_2us_mv=wake_cm[1]
let amp_err_ready_db=wake_amp[2]
let cm_err_ready_mv=wake_cm[2]
print amp_err_db cm_err_mv amp_err_2us_db cm_err_2us_mv amp_err_ready_db cm_err_ready_mv
.endc
.end
