essgmf QFG hold through the release edge
.param trim=4 t_edge=1n t_skew=0
* release 1.4 us after enable, just later than the sequencer's 1.38 us
.param t_release=2.4u
.csparam t_edge={t_edge} t_skew={t_skew} t_release={t_release}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven enp 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren enp en 1k
venb enbp 0 pulse({vdd} 0 1u 1n 1n 1 2)
renb enbp enb 1k
vt2 t2p 0 {vdd*floor(trim/4)}
vt1 t1p 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0p 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2p trim2 1k
rt1 t1p trim1 1k
rt0 t0p trim0 1k
xref vdd iref ref_mirror

* RELEASE EDGES
* rst falls at t_release and rstb rises t_skew later, both in t_edge
vrst rstp 0 pwl(0 {vdd} {t_release} {vdd} {t_release+t_edge} 0)
rrst rstp rst 50
vrstb rstbp 0 pwl(0 0 {t_release+t_skew} 0 {t_release+t_skew+t_edge} {vdd})
rrstb rstbp rstb 50

* SIGNAL
vsp sigp 0 0
vsn sign 0 0
xin vcm inp inn sigp sign input_source

* DUT
xdut vdd vss inp inn outp outn vcm iref en enb rst rstb bias_ok trim2 trim1 trim0 essgmf_core
cop outp vss 0.5p
con outn vss 0.5p
rvcm vcm vss 1meg

.include fixture.sp
.include ip.sp

.control
save v(xdut.vqb) v(rst) v(rstb)
save v(xdut.xba.xi1.qfga) v(xdut.xba.xi1.qfgb) v(xdut.xba.xi2.qfga) v(xdut.xba.xi2.qfgb)
save v(xdut.xbb.xi1.qfga) v(xdut.xbb.xi1.qfgb) v(xdut.xbb.xi2.qfga) v(xdut.xbb.xi2.qfgb)
tran 2n 6u

print t_edge t_skew

* HOLD ERROR
* from the first of the two release edges to 5 us after enable
let release_from=t_release+min(0, t_skew)
foreach node xba.xi1.qfga xba.xi1.qfgb xba.xi2.qfga xba.xi2.qfgb xbb.xi1.qfga xbb.xi1.qfgb xbb.xi2.qfga xbb.xi2.qfgb
  let hold_err=abs(v(xdut.$node)-v(xdut.vqb))
  meas tran hold_max max hold_err from=$&release_from to=6u
  let err_mv=1000*hold_max
  echo node $node
  print err_mv
end

* VQB KICK
* The release edges also kick vqb itself, so each node is held to vqb's value at 6 us too.
meas tran vqb_end find v(xdut.vqb) at=6u
let vqb_dev=abs(v(xdut.vqb)-vqb_end)
meas tran vqb_max max vqb_dev from=$&release_from to=6u
let vqb_kick_mv=1000*vqb_max
print vqb_kick_mv
foreach node xba.xi1.qfga xba.xi1.qfgb xba.xi2.qfga xba.xi2.qfgb xbb.xi1.qfga xbb.xi1.qfgb xbb.xi2.qfga xbb.xi2.qfgb
  let settled_err=abs(v(xdut.$node)-vqb_end)
  meas tran settled_max max settled_err from=$&release_from to=6u
  let settled_err_mv=1000*settled_max
  print settled_err_mv
end
.endc
.end
