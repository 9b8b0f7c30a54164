essgmf refresh line on the quiet output with the sequencer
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
save v(outp) v(outn) v(qfg_rst) v(vdd)
* 10 ns at most, since the line is tens of uV and its fourth harmonic has 375 ns periods
tran 5n 20u 0 10n

* RELEASE
* enable rises at 1 us; the measure fails and voids the run if qfg_rst never falls
meas tran vsupply avg v(vdd) from=0 to=1u
let half=vsupply/2
meas tran t_rel when v(qfg_rst)=$&half fall=1 from=1u
let t_release_us=(t_rel-1u)*1e6
print t_release_us

* LINE
* six refresh periods of 24 clocks (1.5 us) from 11 us, well after the release and
* the wake; the window must start after the release or the run fails
let refresh_period=1.5u
let line_from=11u
let line_to=line_from+6*refresh_period
if t_rel gt line_from-2*refresh_period
  echo "Error: the release came too late for the line window"
  unlet line_from
end

* REFRESH PERIOD
* five periods of qfg_rst inside the window; a period other than 24 clocks would
* leave the window without whole periods, so the run fails
meas tran t_tie_first when v(qfg_rst)=$&half rise=1 from=$&line_from
meas tran t_tie_last when v(qfg_rst)=$&half rise=6 from=$&line_from
let refresh_period_us=(t_tie_last-t_tie_first)/5*1e6
print refresh_period_us
if abs(refresh_period_us-1e6*refresh_period) gt 1e-3
  echo "Error: the refresh period is not 24 clocks in the line window"
  unlet line_from
end
let phasor_signal=v(outp)-v(outn)
let phasor_freq=vector(4)
let phasor_freq=(phasor_freq+1)/refresh_period
let phasor_from=line_from
let phasor_to=line_to
.endc
.include measure/phasor.sp
.control
let line_count=length(phasor_freq)
let harmonic=1
while harmonic le line_count
  let line_khz=1e-3*phasor_freq[harmonic-1]
  let line_uv=1e6*mag(phasor_value[harmonic-1])
  echo harmonic $&harmonic
  print line_khz line_uv
  let harmonic=harmonic+1
end
.endc
.end
