essgmf clock stopped after ready, with a 200 kHz tone and the sequencer
.param trim=4 clk_stop=0
* The clock stops 4.06 us after time zero, in the released part of the third refresh
* period after the release, at mid low phase (clk_stop 0) or mid high phase (clk_stop 1).
* It returns 640 periods later at the same phase, so neither cut makes an edge.
.param t_stop={4.0625u+47n-31n*clk_stop}
.param t_restart={t_stop+40u}
.csparam clk_stop={clk_stop} t_stop={t_stop} t_restart={t_restart}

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

* CLOCK
* 16 MHz with 1 ns edges through 50 Ohm, held at clk_stop from t_stop to t_restart
vclkrun clkrun 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
bclk clkp 0 v=(time > t_stop && time < t_restart) ? clk_stop*vdd : v(clkrun)
rclk clkp clk 50
cclk clk 0 5f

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
.include fixture.sp
.include ip.sp

.control
save v(vdd) v(outp) v(outn) v(qfg_rst) v(ready) v(xdut.rst) v(xdut.rstb) i(vdetdd)
save v(xclkdet.low) v(xclkdet.high) v(xclkdet.clk_ok) v(xdut.xcore.vqb)
save v(xdut.xcore.xba.xi1.qfga) v(xdut.xcore.xba.xi1.qfgb) v(xdut.xcore.xba.xi2.qfga) v(xdut.xcore.xba.xi2.qfgb)
save v(xdut.xcore.xbb.xi1.qfga) v(xdut.xcore.xbb.xi1.qfgb) v(xdut.xcore.xbb.xi2.qfga) v(xdut.xcore.xbb.xi2.qfgb)
tran 5n 49.2u

print clk_stop t_stop t_restart

* READY AND GATES AT THE STOP
* The stop must find ready high and the gates released, or half is removed and every
* measure below raises an error that voids the run.
meas tran vsupply avg v(vdd) from=0 to=1u
let half=vsupply/2
meas tran t_rdy when v(ready)=$&half rise=1 from=1u
meas tran rst_at_stop find v(xdut.rst) at=$&t_stop
meas tran rstb_at_stop find v(xdut.rstb) at=$&t_stop
meas tran ready_at_stop find v(ready) at=$&t_stop
let released_at_stop=(rst_at_stop lt half) and (rstb_at_stop gt half) and (ready_at_stop gt half)
let t_ready_us=(t_rdy-1u)*1e6
print t_ready_us rst_at_stop rstb_at_stop released_at_stop
if released_at_stop eq 0
  echo "Error: the clock did not stop with ready high and the QFG gates released"
  unlet half
end

* DETECTOR WHILE RUNNING
* Timer peaks and supply current over 32 clock periods before the stop. false_flag is
* 1 if clk_ok falls at any time from enable to the stop.
meas tran low_peak max v(xclkdet.low) from=2u to=4u
meas tran high_peak max v(xclkdet.high) from=2u to=4u
meas tran det_i avg i(vdetdd) from=2u to=4u
meas tran ok_min min v(xclkdet.clk_ok) from=1u to=$&t_stop
let timer_peak_mv=1000*max(low_peak, high_peak)
let det_ua=det_i*1e6
let det_uw=det_ua*vsupply
let false_flag=ok_min lt half
print timer_peak_mv det_ua det_uw false_flag

* GATES TIED AND READY LOW
* each edge must come, or the measure fails and voids the run
meas tran t_flag when v(xclkdet.clk_ok)=$&half fall=1 from=$&t_stop
meas tran t_rst when v(xdut.rst)=$&half rise=1 from=$&t_stop
meas tran t_rstb when v(xdut.rstb)=$&half fall=1 from=$&t_stop
meas tran t_low when v(ready)=$&half fall=1 from=$&t_stop
let t_flag_us=(t_flag-t_stop)*1e6
let t_tied_us=(max(t_rst, t_rstb)-t_stop)*1e6
let t_ready_low_us=(t_low-t_stop)*1e6
meas tran low_trip find v(xclkdet.low) at=$&t_flag
meas tran high_trip find v(xclkdet.high) at=$&t_flag
let timer_trip_mv=1000*max(low_trip, high_trip)
print t_flag_us t_tied_us t_ready_low_us timer_trip_mv

* HELD WHILE STOPPED
* 1 if a gate opens or ready rises between the tie and the clock's return
let held_from=max(max(t_rst, t_rstb), t_low)+10n
meas tran rst_min min v(xdut.rst) from=$&held_from to=$&t_restart
meas tran rstb_max max v(xdut.rstb) from=$&held_from to=$&t_restart
meas tran ready_max max v(ready) from=$&held_from to=$&t_restart
let gates_open=(rst_min lt half) or (rstb_max gt half)
let ready_high=ready_max gt half
print gates_open ready_high

* QFG NODES
* against vqb, from 2 us after the stop to 40 us after it
let qfg_from=t_stop+2u
let qfg_to=t_stop+40u
foreach node xba.xi1.qfga xba.xi1.qfgb xba.xi2.qfga xba.xi2.qfgb xbb.xi1.qfga xbb.xi1.qfgb xbb.xi2.qfga xbb.xi2.qfgb
  let qfg_dev=abs(v(xdut.xcore.$node)-v(xdut.xcore.vqb))
  meas tran qfg_max max qfg_dev from=$&qfg_from to=$&qfg_to
  let qfg_err_mv=1000*qfg_max
  echo node $node
  print qfg_err_mv
end

* READY AGAIN
meas tran t_back when v(ready)=$&half rise=1 from=$&t_restart
let t_ready_again_us=(t_back-t_restart)*1e6
print t_ready_again_us

* OUTPUT WHILE STOPPED
* from 2 us after the stop, and from the moment the gates are tied
let wake_vd=v(outp)-v(outn)
let wake_vc=(v(outp)+v(outn))/2
let wake_starts=vector(2)
let wake_starts[0]=qfg_from
let wake_starts[1]=max(t_rst, t_rstb)
let wake_end=qfg_to
let wake_period=5u
let wake_step=0.25u
.endc
.include measure/wake.sp
.control
let amp_err_db=wake_amp[0]
let cm_err_mv=wake_cm[0]
let amp_err_tied_db=wake_amp[1]
let cm_err_tied_mv=wake_cm[1]
print amp_err_db cm_err_mv amp_err_tied_db cm_err_tied_mv
.endc
.end
