essgmf QFG hold over 2 ms of one integrator, with and without the refresh
.param trim=4 refresh=1
* refresh_clocks and the 64 us period are the sequencer's N_TIE and N_REF
.param refresh_clocks=16 t_release=2u t_period=64u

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

* QFG RESET
* tied until t_release, then one refresh of refresh_clocks every t_period; the two
* sources in series never overlap
vwake qfg_rstp mid pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
vrefresh mid 0 pulse(0 {vdd*refresh} {t_release+t_period} 1n 1n {refresh_clocks*62.5n-1n} {t_period})
rrst qfg_rstp qfg_rst 50
xrs rst qfg_rst vdd vss sg13g2_buf_1
xrsb rstb qfg_rst vdd vss sg13g2_inv_1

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

.include fixture.sp
.include ip.sp

.control
save v(vqb) v(rst) v(xdut.qfga) v(xdut.qfgb)
tran 10n 2.002m

* HOLD ERROR
* each integrator node against vqb, worst from the release to 2 ms, and at 2 ms
foreach node qfga qfgb
  let node_err=abs(v(xdut.$node)-v(vqb))
  meas tran node_max max node_err from=2.1u to=2.002m
  meas tran node_end find node_err at=2.002m
  let hold_max_mv=1000*node_max
  let hold_end_mv=1000*node_end
  echo node $node
  print hold_max_mv hold_end_mv
end
.endc
.end
