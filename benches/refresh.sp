essgmf QFG refresh of one integrator with vqb loaded as in the filter
.param trim=4 q_start=0.1 q_ic=0.5
* refresh_clocks is the sequencer's N_TIE
.param refresh_clocks=16 t_refresh=1u
.csparam q_start={q_start} t_refresh={t_refresh} t_tie={refresh_clocks*62.5n}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven enp 0 {vdd}
ren enp en 1k
venb enbp 0 0
renb enbp enb 1k
vt2 t2p 0 {vdd*floor(trim/4)}
vt1 t1p 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0p 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2p trim2 1k
rt1 t1p trim1 1k
rt0 t0p trim0 1k
xref vdd iref ref_mirror

* REFRESH PULSE
* qfg_rst as the sequencer's bridge drives it, through essgmf's own drivers
vrst qfg_rstp 0 pwl(0 0 {t_refresh} 0 {t_refresh+1n} {vdd} {t_refresh+refresh_clocks*62.5n} {vdd}
+ {t_refresh+refresh_clocks*62.5n+1n} 0)
rrst qfg_rstp qfg_rst 50
* enb stands for essgmf's seq_hold, which is low while the filter runs
xrs rst enb qfg_rst vdd vss sg13g2_or2_1
xrsb rstb enb qfg_rst vdd vss sg13g2_nor2_1

* SIGNAL
vsp sigp 0 0
vsn sign 0 0
xin vcm inp inn sigp sign input_source

* BIAS AND INTEGRATOR
* integ_a2 as in biquad_a, its damping cell fed from its own outputs
xbias vdd vss iref en enb trim2 trim1 trim0 vbn vcm vqb bias_ok bias
xdut vdd vss inp inn outn outp outp outn cmo cmo vcm vqb vbn rst rstb integ_a2
xwbn vbn vss cparasitic c=60f
xwcm vcm vss cparasitic c=60f
xwqb vqb vss cparasitic c=60f
xwrs rst vss cparasitic c=60f
xwrb rstb vss cparasitic c=60f
rvcm vcm vss 1meg

* NEXT STAGE
* two input pairs and about 100 um of wire per output, estimated
xlp outp vss cparasitic c=0.1p
xln outn vss cparasitic c=0.1p

* OTHER SIX QFG NODES
* the rest of the filter's nodes on vqb, each its switch and about 0.65 pF
xs1 vdd vss q1 vqb rst rstb qfg_switch
xc1 q1 vss cap_cmim w=20.5u l=20.5u
xs2 vdd vss q2 vqb rst rstb qfg_switch
xc2 q2 vss cap_cmim w=20.5u l=20.5u
xs3 vdd vss q3 vqb rst rstb qfg_switch
xc3 q3 vss cap_cmim w=20.5u l=20.5u
xs4 vdd vss q4 vqb rst rstb qfg_switch
xc4 q4 vss cap_cmim w=20.5u l=20.5u
xs5 vdd vss q5 vqb rst rstb qfg_switch
xc5 q5 vss cap_cmim w=20.5u l=20.5u
xs6 vdd vss q6 vqb rst rstb qfg_switch
xc6 q6 vss cap_cmim w=20.5u l=20.5u

* START
* every node q_start off vqb's operating point, set by .ic once vqb is known
.ic v(xdut.qfga)={q_ic} v(xdut.qfgb)={q_ic} v(q1)={q_ic} v(q2)={q_ic} v(q3)={q_ic}
+ v(q4)={q_ic} v(q5)={q_ic} v(q6)={q_ic}

.include fixture.sp
.include ip.sp

.control
op
let vqb_op=v(vqb)
let q_set=vqb_op+q_start
alterparam q_ic=$&q_set
reset
save v(vqb) v(rst) v(xdut.qfga) v(xdut.qfgb) v(q1) v(q6)
tran 1n 4u

* START CHECK
* the .ic must have taken, or the run would flatter the refresh
meas tran q_at0 find v(xdut.qfga) at=0.5u
meas tran vqb_at0 find v(vqb) at=0.5u
let start_mv=1000*(q_at0-vqb_at0)
print start_mv

* AFTER THE REFRESH
* from 0.5 us after the release to the end
let t_release=t_refresh+t_tie
let t_from=t_release+0.5u
foreach node xdut.qfga xdut.qfgb q1 q6
  let node_err=abs(v($node)-v(vqb))
  meas tran node_max max node_err from=$&t_from to=4u
  let err_mv=1000*node_max
  echo node $node
  print err_mv
end

* VQB KICK
meas tran vqb_end find v(vqb) at=4u
let vqb_dev=abs(v(vqb)-vqb_end)
meas tran vqb_max max vqb_dev from=$&t_refresh to=4u
let vqb_kick_mv=1000*vqb_max
print vqb_kick_mv
.endc
.end
