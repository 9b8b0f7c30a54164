essgmf CMFB loop gain at every integrator's cmo-cmi break
.param trim=4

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
* tied for the operating point and the AC runs, released at 0.5 us in the transient
vrst rstp 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rrst rstp rst 1k
vrstb rstbp 0 pwl(0 0 0.5u 0 0.501u {vdd})
rrstb rstbp rstb 1k

* SIGNAL
vsp sigp 0 0
vsn sign 0 0
xin vcm inp inn sigp sign input_source

* BIAS
* The circuit is essgmf_core with its nets and wire loads, except that each
* integrator's cmo-cmi tie runs through the loop break below.
xbias vdd vss iref en enb trim2 trim1 trim0 vbn vcm vqb bias_ok bias
xwbn vbn vss cparasitic c=60f
xwcm vcm vss cparasitic c=60f
xwqb vqb vss cparasitic c=60f
xwrs rst vss cparasitic c=60f
xwrb rstb vss cparasitic c=60f

* BIQUAD A
xa1 vdd vss inp inn midn midp amidp amidn cmoa1 cmia1 vcm vqb vbn rst rstb integ_a1
xa2 vdd vss amidp amidn midn midp midp midn cmoa2 cmia2 vcm vqb vbn rst rstb integ_a2
xwamp amidp vss cparasitic c=15f
xwamn amidn vss cparasitic c=15f
xwafp midp vss cparasitic c=20f
xwafn midn vss cparasitic c=20f
xwmp midp vss cparasitic c=30f
xwmn midn vss cparasitic c=30f

* BIQUAD B
xb1 vdd vss midp midn outn outp bmidp bmidn cmob1 cmib1 vcm vqb vbn rst rstb integ_b1
xb2 vdd vss bmidp bmidn outn outp outp outn cmob2 cmib2 vcm vqb vbn rst rstb integ_b2
xwbmp bmidp vss cparasitic c=15f
xwbmn bmidn vss cparasitic c=15f
xwbfp outp vss cparasitic c=20f
xwbfn outn vss cparasitic c=20f

* LOADS
cop outp vss 0.5p
con outn vss 0.5p
rvcm vcm vss 1meg

* LOOP BREAKS
* Each tie is a 0 V source (AC injection and branch current), a behavioural source
* for the voltage tones and a current injection into cmo. The behavioural sources
* are zero at DC and in AC, so the operating point is that of the tied cells. Every
* loop has its own tones on a 125 kHz grid, so an 8 us window holds whole periods
* of all of them and each loop's phasors see only its own injection.
vza1 cmoa1 za1 dc 0 ac 0 0
bza1 za1 cmia1 v=0.5m*(u(time-1u)-u(time-10u))*(sin(2*pi*0.625e6*time)+sin(2*pi*0.875e6*time)+sin(2*pi*1.125e6*time)+sin(2*pi*1.375e6*time)+sin(2*pi*1.75e6*time)+sin(2*pi*2.25e6*time)+sin(2*pi*2.875e6*time)+sin(2*pi*3.625e6*time))
iza1 0 cmoa1 dc 0 ac 0 0
bia1 0 nia1 i=40n*u(time-10u)*(sin(2*pi*0.625e6*time)+sin(2*pi*0.875e6*time)+sin(2*pi*1.125e6*time)+sin(2*pi*1.375e6*time)+sin(2*pi*1.75e6*time)+sin(2*pi*2.25e6*time)+sin(2*pi*2.875e6*time)+sin(2*pi*3.625e6*time))
vmia1 nia1 cmoa1 0
vza2 cmoa2 za2 dc 0 ac 0 0
bza2 za2 cmia2 v=0.5m*(u(time-1u)-u(time-10u))*(sin(2*pi*2.125e6*time)+sin(2*pi*2.625e6*time)+sin(2*pi*3.375e6*time)+sin(2*pi*4.25e6*time)+sin(2*pi*5.375e6*time)+sin(2*pi*6.75e6*time)+sin(2*pi*8.5e6*time)+sin(2*pi*10.75e6*time))
iza2 0 cmoa2 dc 0 ac 0 0
bia2 0 nia2 i=40n*u(time-10u)*(sin(2*pi*2.125e6*time)+sin(2*pi*2.625e6*time)+sin(2*pi*3.375e6*time)+sin(2*pi*4.25e6*time)+sin(2*pi*5.375e6*time)+sin(2*pi*6.75e6*time)+sin(2*pi*8.5e6*time)+sin(2*pi*10.75e6*time))
vmia2 nia2 cmoa2 0
vzb1 cmob1 zb1 dc 0 ac 0 0
bzb1 zb1 cmib1 v=0.5m*(u(time-1u)-u(time-10u))*(sin(2*pi*1.625e6*time)+sin(2*pi*2e6*time)+sin(2*pi*2.5e6*time)+sin(2*pi*3.25e6*time)+sin(2*pi*4.125e6*time)+sin(2*pi*5.25e6*time)+sin(2*pi*6.5e6*time)+sin(2*pi*8e6*time))
izb1 0 cmob1 dc 0 ac 0 0
bib1 0 nib1 i=40n*u(time-10u)*(sin(2*pi*1.625e6*time)+sin(2*pi*2e6*time)+sin(2*pi*2.5e6*time)+sin(2*pi*3.25e6*time)+sin(2*pi*4.125e6*time)+sin(2*pi*5.25e6*time)+sin(2*pi*6.5e6*time)+sin(2*pi*8e6*time))
vmib1 nib1 cmob1 0
vzb2 cmob2 zb2 dc 0 ac 0 0
bzb2 zb2 cmib2 v=0.5m*(u(time-1u)-u(time-10u))*(sin(2*pi*0.75e6*time)+sin(2*pi*1e6*time)+sin(2*pi*1.25e6*time)+sin(2*pi*1.5e6*time)+sin(2*pi*1.875e6*time)+sin(2*pi*2.375e6*time)+sin(2*pi*3e6*time)+sin(2*pi*3.75e6*time)+sin(2*pi*4.75e6*time))
izb2 0 cmob2 dc 0 ac 0 0
bib2 0 nib2 i=40n*u(time-10u)*(sin(2*pi*0.75e6*time)+sin(2*pi*1e6*time)+sin(2*pi*1.25e6*time)+sin(2*pi*1.5e6*time)+sin(2*pi*1.875e6*time)+sin(2*pi*2.375e6*time)+sin(2*pi*3e6*time)+sin(2*pi*3.75e6*time)+sin(2*pi*4.75e6*time))
vmib2 nib2 cmob2 0

.include fixture.sp
.include ip.sp

.control
op
.endc

* A1 TIED
* One loop injected at a time while the other three stay closed. The series
* injection runs are the plots ac1, ac3, ac5 and ac7, because the deck runs no
* other AC analysis.
.control
alter @vza1[acmag]=1
ac dec 40 10k 100meg
alter @vza1[acmag]=0
alter @iza1[acmag]=1
ac dec 40 10k 100meg
alter @iza1[acmag]=0
let loop_freq=real(frequency)
let loop_vo=ac1.v(cmoa1)
let loop_vi=ac1.v(cmia1)
let loop_ji=i(vza1)
let loop_jo=1-i(vza1)
.endc
.include measure/loop.sp
.control
let pm_deg=loop_pm_deg
let pm_a1_tied_deg=loop_pm_deg
let fc_a1_tied_mhz=loop_fc_hz/1e6
print pm_deg pm_a1_tied_deg fc_a1_tied_mhz
.endc

* A2 TIED
.control
alter @vza2[acmag]=1
ac dec 40 10k 100meg
alter @vza2[acmag]=0
alter @iza2[acmag]=1
ac dec 40 10k 100meg
alter @iza2[acmag]=0
let loop_freq=real(frequency)
let loop_vo=ac3.v(cmoa2)
let loop_vi=ac3.v(cmia2)
let loop_ji=i(vza2)
let loop_jo=1-i(vza2)
.endc
.include measure/loop.sp
.control
let pm_deg=loop_pm_deg
let pm_a2_tied_deg=loop_pm_deg
let fc_a2_tied_mhz=loop_fc_hz/1e6
print pm_deg pm_a2_tied_deg fc_a2_tied_mhz
.endc

* B1 TIED
.control
alter @vzb1[acmag]=1
ac dec 40 10k 100meg
alter @vzb1[acmag]=0
alter @izb1[acmag]=1
ac dec 40 10k 100meg
alter @izb1[acmag]=0
let loop_freq=real(frequency)
let loop_vo=ac5.v(cmob1)
let loop_vi=ac5.v(cmib1)
let loop_ji=i(vzb1)
let loop_jo=1-i(vzb1)
.endc
.include measure/loop.sp
.control
let pm_deg=loop_pm_deg
let pm_b1_tied_deg=loop_pm_deg
let fc_b1_tied_mhz=loop_fc_hz/1e6
print pm_deg pm_b1_tied_deg fc_b1_tied_mhz
.endc

* B2 TIED
.control
alter @vzb2[acmag]=1
ac dec 40 10k 100meg
alter @vzb2[acmag]=0
alter @izb2[acmag]=1
ac dec 40 10k 100meg
alter @izb2[acmag]=0
let loop_freq=real(frequency)
let loop_vo=ac7.v(cmob2)
let loop_vi=ac7.v(cmib2)
let loop_ji=i(vzb2)
let loop_jo=1-i(vzb2)
.endc
.include measure/loop.sp
.control
let pm_deg=loop_pm_deg
let pm_b2_tied_deg=loop_pm_deg
let fc_b2_tied_mhz=loop_fc_hz/1e6
print pm_deg pm_b2_tied_deg fc_b2_tied_mhz
.endc

* RELEASED
* One transient for all four loops: release at 0.5 us, voltage tones from 1 us
* and current tones from 10 us, each read over 8 us once the loop has settled.
* The tone lists below must match the bz and bi sources, which the amplitude
* check of each loop confirms.
.control
save v(cmoa1) v(cmia1) vza1#branch vmia1#branch v(cmoa2) v(cmia2) vza2#branch vmia2#branch v(cmob1) v(cmib1) vzb1#branch vmib1#branch v(cmob2) v(cmib2) vzb2#branch vmib2#branch
tran 2n 19u 0 2n
.endc

* A1 RELEASED
.control
compose phasor_freq values 0.625e6 0.875e6 1.125e6 1.375e6 1.75e6 2.25e6 2.875e6 3.625e6
let phasor_from=2u
let phasor_to=10u
let phasor_signal=v(cmoa1)
.endc
.include measure/phasor.sp
.control
let loop_vo=phasor_value
let phasor_signal=v(cmia1)
.endc
.include measure/phasor.sp
.control
let loop_vi=phasor_value
let phasor_from=11u
let phasor_to=19u
let phasor_signal=vza1#branch
.endc
.include measure/phasor.sp
.control
let loop_ji=phasor_value
let phasor_signal=vmia1#branch
.endc
.include measure/phasor.sp
.control
let loop_jo=phasor_value-loop_ji
let loop_freq=phasor_freq
let tone_error=vecmax(abs(mag(loop_vo-loop_vi)/0.5m-1))+vecmax(abs(mag(phasor_value)/40n-1))
if tone_error gt 0.01
  echo "Error: the tones of loop a1 do not match its injection sources"
  unlet loop_vo
end
.endc
.include measure/loop.sp
.control
let pm_deg=loop_pm_deg
let pm_a1_released_deg=loop_pm_deg
let fc_a1_released_mhz=loop_fc_hz/1e6
print pm_deg pm_a1_released_deg fc_a1_released_mhz
.endc

* A2 RELEASED
.control
compose phasor_freq values 2.125e6 2.625e6 3.375e6 4.25e6 5.375e6 6.75e6 8.5e6 10.75e6
let phasor_from=2u
let phasor_to=10u
let phasor_signal=v(cmoa2)
.endc
.include measure/phasor.sp
.control
let loop_vo=phasor_value
let phasor_signal=v(cmia2)
.endc
.include measure/phasor.sp
.control
let loop_vi=phasor_value
let phasor_from=11u
let phasor_to=19u
let phasor_signal=vza2#branch
.endc
.include measure/phasor.sp
.control
let loop_ji=phasor_value
let phasor_signal=vmia2#branch
.endc
.include measure/phasor.sp
.control
let loop_jo=phasor_value-loop_ji
let loop_freq=phasor_freq
let tone_error=vecmax(abs(mag(loop_vo-loop_vi)/0.5m-1))+vecmax(abs(mag(phasor_value)/40n-1))
if tone_error gt 0.01
  echo "Error: the tones of loop a2 do not match its injection sources"
  unlet loop_vo
end
.endc
.include measure/loop.sp
.control
let pm_deg=loop_pm_deg
let pm_a2_released_deg=loop_pm_deg
let fc_a2_released_mhz=loop_fc_hz/1e6
print pm_deg pm_a2_released_deg fc_a2_released_mhz
.endc

* B1 RELEASED
.control
compose phasor_freq values 1.625e6 2e6 2.5e6 3.25e6 4.125e6 5.25e6 6.5e6 8e6
let phasor_from=2u
let phasor_to=10u
let phasor_signal=v(cmob1)
.endc
.include measure/phasor.sp
.control
let loop_vo=phasor_value
let phasor_signal=v(cmib1)
.endc
.include measure/phasor.sp
.control
let loop_vi=phasor_value
let phasor_from=11u
let phasor_to=19u
let phasor_signal=vzb1#branch
.endc
.include measure/phasor.sp
.control
let loop_ji=phasor_value
let phasor_signal=vmib1#branch
.endc
.include measure/phasor.sp
.control
let loop_jo=phasor_value-loop_ji
let loop_freq=phasor_freq
let tone_error=vecmax(abs(mag(loop_vo-loop_vi)/0.5m-1))+vecmax(abs(mag(phasor_value)/40n-1))
if tone_error gt 0.01
  echo "Error: the tones of loop b1 do not match its injection sources"
  unlet loop_vo
end
.endc
.include measure/loop.sp
.control
let pm_deg=loop_pm_deg
let pm_b1_released_deg=loop_pm_deg
let fc_b1_released_mhz=loop_fc_hz/1e6
print pm_deg pm_b1_released_deg fc_b1_released_mhz
.endc

* B2 RELEASED
.control
compose phasor_freq values 0.75e6 1e6 1.25e6 1.5e6 1.875e6 2.375e6 3e6 3.75e6 4.75e6
let phasor_from=2u
let phasor_to=10u
let phasor_signal=v(cmob2)
.endc
.include measure/phasor.sp
.control
let loop_vo=phasor_value
let phasor_signal=v(cmib2)
.endc
.include measure/phasor.sp
.control
let loop_vi=phasor_value
let phasor_from=11u
let phasor_to=19u
let phasor_signal=vzb2#branch
.endc
.include measure/phasor.sp
.control
let loop_ji=phasor_value
let phasor_signal=vmib2#branch
.endc
.include measure/phasor.sp
.control
let loop_jo=phasor_value-loop_ji
let loop_freq=phasor_freq
let tone_error=vecmax(abs(mag(loop_vo-loop_vi)/0.5m-1))+vecmax(abs(mag(phasor_value)/40n-1))
if tone_error gt 0.01
  echo "Error: the tones of loop b2 do not match its injection sources"
  unlet loop_vo
end
.endc
.include measure/loop.sp
.control
let pm_deg=loop_pm_deg
let pm_b2_released_deg=loop_pm_deg
let fc_b2_released_mhz=loop_fc_hz/1e6
print pm_deg pm_b2_released_deg fc_b2_released_mhz
.endc
.end
