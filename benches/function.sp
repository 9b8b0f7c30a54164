essgmf two-tone function with the sequencer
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
* equal tones of 100 mVpp differential at 200 kHz and 6 MHz
vsp sigp 0 sin(0 25m 200k)
vsn sign 0 sin(0 -25m 200k)
vhp sigp2 sigp sin(0 25m 6meg)
vhn sign2 sign sin(0 -25m 6meg)
xin vcm inp inn sigp2 sign2 input_source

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
* 30 points in each 6 MHz period, since the correlation needs the small tone resolved
tran 2n 21u 0 5.5n

* SEQUENCER
* enable rises at 1 us; release and ready must both come, or the measures void the run
meas tran vsupply avg v(vdd) from=0 to=1u
let half=vsupply/2
meas tran t_rel when v(qfg_rst)=$&half fall=1 from=1u
meas tran t_rdy when v(ready)=$&half rise=1 from=1u
let t_release_us=(t_rel-1u)*1e6
let t_ready_us=(t_rdy-1u)*1e6
print t_release_us t_ready_us

* TONES
* two periods of 200 kHz and sixty of 6 MHz, after ready
let tone_signal=v(outp)-v(outn)
let tone_from=11u
let tone_to=21u
let tone_f1=200e3
let tone_f2=6e6
.endc
.include measure/tones.sp
.control
let reject_db=tone_ratio_db
let tone_200k_mv=1000*tone_a1
let tone_6m_uv=1e6*tone_a2
print reject_db tone_200k_mv tone_6m_uv
.endc
.end
