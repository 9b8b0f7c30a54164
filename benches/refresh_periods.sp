essgmf QFG nodes over three refresh periods with the sequencer
.param trim=4
.csparam v_final={vdd}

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
save v(qfg_rst) v(xdut.xcore.vqb)
save v(xdut.xcore.xba.xi1.qfga) v(xdut.xcore.xba.xi1.qfgb) v(xdut.xcore.xba.xi2.qfga) v(xdut.xcore.xba.xi2.qfgb)
save v(xdut.xcore.xbb.xi1.qfga) v(xdut.xcore.xbb.xi1.qfgb) v(xdut.xcore.xbb.xi2.qfga) v(xdut.xcore.xbb.xi2.qfgb)
tran 5n 200u

* REFRESHES
* the first three, each must come or the run fails; the first rise of qfg_rst is the
* bridge's own at 0
let half=v_final/2
meas tran t_tie1 when v(qfg_rst)=$&half rise=2
meas tran t_tie2 when v(qfg_rst)=$&half rise=3
meas tran t_tie3 when v(qfg_rst)=$&half rise=4
meas tran t_end1 when v(qfg_rst)=$&half fall=2
meas tran t_end2 when v(qfg_rst)=$&half fall=3
meas tran t_end3 when v(qfg_rst)=$&half fall=4
let t_ties=vector(3)
let t_ties[0]=t_tie1
let t_ties[1]=t_tie2
let t_ties[2]=t_tie3
let t_ends=vector(3)
let t_ends[0]=t_end1
let t_ends[1]=t_end2
let t_ends[2]=t_end3

* NODES BEFORE AND AFTER
* against vqb 0.1 us before each tie and 1 us after its release
foreach k 0 1 2
  let t_tie_us=t_ties[$k]*1e6
  let t_before=t_ties[$k]-0.1u
  let t_after=t_ends[$k]+1u
  echo refresh $k
  print t_tie_us
  foreach node xba.xi1.qfga xba.xi1.qfgb xba.xi2.qfga xba.xi2.qfgb xbb.xi1.qfga xbb.xi1.qfgb xbb.xi2.qfga xbb.xi2.qfgb
    let qfg_dev=v(xdut.xcore.$node)-v(xdut.xcore.vqb)
    meas tran dev_before find qfg_dev at=$&t_before
    meas tran dev_after find qfg_dev at=$&t_after
    let before_mv=1000*abs(dev_before)
    let after_mv=1000*abs(dev_after)
    echo node $node
    print before_mv after_mv
  end
end
.endc
.end
