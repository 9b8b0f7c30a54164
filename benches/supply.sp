essgmf supply ripple and supply steps on the running filter
.param trim=4 a_ripple=5m v_step=30m t_step_edge=100n
.csparam v_final={vdd}

* SUPPLY
* 5 mV ripple at 100 kHz (6 to 16 us), 1 MHz (16 to 20 us) and 10 MHz (20 to 22 us),
* then a step up at 25 us and back down at 31 us
bvdd vdd 0 v={vdd}
+ + (time>6u && time<16u ? a_ripple*sin(6.2832*100k*(time-6u)) : 0)
+ + (time>16u && time<20u ? a_ripple*sin(6.2832*1meg*(time-16u)) : 0)
+ + (time>20u && time<22u ? a_ripple*sin(6.2832*10meg*(time-20u)) : 0)
+ + v_step*(min(max(time-25u, 0), t_step_edge)-min(max(time-31u, 0), t_step_edge))/t_step_edge
vss vss 0 0

* CONTROLS
* en from a driver on the same supply, trim pins tied to it
ven enp 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren enp en 1k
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
save v(vdd) v(qfg_rst) v(ready) v(bias_ok) v(xdut.xcore.vqb)
save v(xdut.xcore.xba.xi1.qfga) v(xdut.xcore.xba.xi1.qfgb) v(xdut.xcore.xba.xi2.qfga) v(xdut.xcore.xba.xi2.qfgb)
save v(xdut.xcore.xbb.xi1.qfga) v(xdut.xcore.xbb.xi1.qfgb) v(xdut.xcore.xbb.xi2.qfga) v(xdut.xcore.xbb.xi2.qfgb)
tran 2n 37u

* READY BEFORE THE DISTURBANCE
let half=v_final/2
meas tran t_rdy when v(ready)=$&half rise=1
let t_ready_us=(t_rdy-1u)*1e6
print t_ready_us

* BIAS_OK AND READY
* 1 if either falls below half the supply after ready
let t_after=t_rdy+10n
meas tran ok_min min v(bias_ok) from=$&t_after to=37u
meas tran ready_min min v(ready) from=$&t_after to=37u
let bias_ok_drops=ok_min lt half
let ready_drops=ready_min lt half
print bias_ok_drops ready_drops

* QFG NODES
* against vqb, from the ripple's start to the end
foreach node xba.xi1.qfga xba.xi1.qfgb xba.xi2.qfga xba.xi2.qfgb xbb.xi1.qfga xbb.xi1.qfgb xbb.xi2.qfga xbb.xi2.qfgb
  let qfg_dev=abs(v(xdut.xcore.$node)-v(xdut.xcore.vqb))
  meas tran qfg_max max qfg_dev from=6u to=37u
  let qfg_err_mv=1000*qfg_max
  echo node $node
  print qfg_err_mv
end
.endc
.end
