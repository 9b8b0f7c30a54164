essgmf start-up on a slow supply ramp and on an RC-shaped supply rise
.param trim=4 shape=0
* shape 0 is a linear ramp over t_ramp, shape 1 an RC rise with time constant tau_rise
.param t_ramp=50u tau_rise=5u t_tail=15u
.csparam t_stop={shape<0.5?t_ramp+t_tail:7*tau_rise} v_final={vdd}

* SUPPLY AND CONTROLS
* en and the trim pins follow the supply, as when they are tied to it
bvdd vdd 0 v={vdd}*(shape<0.5 ? min(time/t_ramp, 1) : 1-exp(-time/tau_rise))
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
save v(vdd) v(qfg_rst) v(ready) v(vcm) v(outp) v(outn) v(xdut.xcore.vqb) v(bias_ok)
save v(xdut.xcore.midp) v(xdut.xcore.midn) v(xdut.xcore.xba.midp) v(xdut.xcore.xba.midn)
save v(xdut.xcore.xbb.midp) v(xdut.xcore.xbb.midn)
save v(xdut.xcore.xba.xi1.qfga) v(xdut.xcore.xba.xi1.qfgb) v(xdut.xcore.xba.xi2.qfga) v(xdut.xcore.xba.xi2.qfgb)
save v(xdut.xcore.xbb.xi1.qfga) v(xdut.xcore.xbb.xi1.qfgb) v(xdut.xcore.xbb.xi2.qfga) v(xdut.xcore.xbb.xi2.qfgb)
tran 5n $&t_stop

* RELEASE AND READY
* ready must rise, or the measures fail and void the run
let half=v_final/2
meas tran t_rel when v(qfg_rst)=$&half fall=1
meas tran t_rdy when v(ready)=$&half rise=1
meas tran vdd_rel find v(vdd) at=$&t_rel
meas tran vdd_rdy find v(vdd) at=$&t_rdy
let t_release_us=t_rel*1e6
let t_ready_us=t_rdy*1e6
print t_release_us t_ready_us vdd_rel vdd_rdy

* OUTPUT COMMON MODE
* against vcm, from ready to the end
let cm_a1=(v(xdut.xcore.xba.midp)+v(xdut.xcore.xba.midn))/2-v(vcm)
let cm_a2=(v(xdut.xcore.midp)+v(xdut.xcore.midn))/2-v(vcm)
let cm_b1=(v(xdut.xcore.xbb.midp)+v(xdut.xcore.xbb.midn))/2-v(vcm)
let cm_b2=(v(outp)+v(outn))/2-v(vcm)
foreach integ a1 a2 b1 b2
  let cm_abs=abs(cm_$integ)
  meas tran cm_max max cm_abs from=$&t_rdy to=$&t_stop
  let cm_err_mv=1000*cm_max
  echo integrator $integ
  print cm_err_mv
end

* QFG NODES
* against vqb, from ready to the end
foreach node xba.xi1.qfga xba.xi1.qfgb xba.xi2.qfga xba.xi2.qfgb xbb.xi1.qfga xbb.xi1.qfgb xbb.xi2.qfga xbb.xi2.qfgb
  let qfg_dev=abs(v(xdut.xcore.$node)-v(xdut.xcore.vqb))
  meas tran qfg_max max qfg_dev from=$&t_rdy to=$&t_stop
  let qfg_err_mv=1000*qfg_max
  echo node $node
  print qfg_err_mv
end
.endc
.end
