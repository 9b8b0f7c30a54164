essgmf start-up on a supply ramp with the sequencer
.param trim=4

* SUPPLY AND CONTROLS
* en and the trim pins follow the ramp, as when they are tied to the supply. The
* sequencer's bridges read en and bias_ok at half the final supply, so it leaves reset
* only once the ramp passes that level, later than logic on the ramp would.
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ren vdd en 1k
et2 t2p 0 vdd 0 {floor(trim/4)}
et1 t1p 0 vdd 0 {floor(trim/2)-2*floor(trim/4)}
et0 t0p 0 vdd 0 {trim-2*floor(trim/2)}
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
save v(vdd) v(qfg_rst) v(ready) v(vcm) v(outp) v(outn) v(xdut.xcore.vqb)
save v(xdut.xcore.midp) v(xdut.xcore.midn) v(xdut.xcore.xba.midp) v(xdut.xcore.xba.midn)
save v(xdut.xcore.xbb.midp) v(xdut.xcore.xbb.midn)
save v(xdut.xcore.xba.xi1.qfga) v(xdut.xcore.xba.xi1.qfgb) v(xdut.xcore.xba.xi2.qfga) v(xdut.xcore.xba.xi2.qfgb)
save v(xdut.xcore.xbb.xi1.qfga) v(xdut.xcore.xbb.xi1.qfgb) v(xdut.xcore.xbb.xi2.qfga) v(xdut.xcore.xbb.xi2.qfgb)
tran 5n 21u

* RELEASE AND READY
* both edges must come, or the measures fail and void the run
meas tran vsupply find v(vdd) at=20u
let half=vsupply/2
meas tran t_rel when v(qfg_rst)=$&half fall=1
meas tran t_rdy when v(ready)=$&half rise=1
let t_release_us=t_rel*1e6
let t_ready_us=t_rdy*1e6
print t_release_us t_ready_us

* OUTPUT COMMON MODE
* the integrators in signal order: biquad_a's two, then biquad_b's
let cm_a1=(v(xdut.xcore.xba.midp)+v(xdut.xcore.xba.midn))/2-v(vcm)
let cm_a2=(v(xdut.xcore.midp)+v(xdut.xcore.midn))/2-v(vcm)
let cm_b1=(v(xdut.xcore.xbb.midp)+v(xdut.xcore.xbb.midn))/2-v(vcm)
let cm_b2=(v(outp)+v(outn))/2-v(vcm)
foreach integ a1 a2 b1 b2
  meas tran cm_dev find cm_$integ at=20u
  let cm_err_mv=1000*abs(cm_dev)
  echo integrator $integ
  print cm_err_mv
end

* QFG NODES
foreach node xba.xi1.qfga xba.xi1.qfgb xba.xi2.qfga xba.xi2.qfgb xbb.xi1.qfga xbb.xi1.qfgb xbb.xi2.qfga xbb.xi2.qfgb
  let qfg_dev=v(xdut.xcore.$node)-v(xdut.xcore.vqb)
  meas tran qfg_at find qfg_dev at=20u
  let qfg_err_mv=1000*abs(qfg_at)
  echo node $node
  print qfg_err_mv
end
.endc
.end
