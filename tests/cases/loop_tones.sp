loop measure from tone phasors of the known loaded loop
* the loop of loop_known.sp, injected with eight tones in a transient. Interpolating
* between the tones gives a margin of 52.157 deg at 1.2281 MHz.
g1 o 0 c 0 10u
ro o 0 10meg
co o 0 0.3p
vz o z 0
bz z i v=0.5m*u(time-1u)*(1-u(time-10u))*(sin(2*pi*0.625e6*time)+sin(2*pi*0.875e6*time)+sin(2*pi*1.125e6*time)+sin(2*pi*1.375e6*time)+sin(2*pi*1.75e6*time)+sin(2*pi*2.25e6*time)+sin(2*pi*2.875e6*time)+sin(2*pi*3.625e6*time))
bi 0 ni i=40n*u(time-10u)*(sin(2*pi*0.625e6*time)+sin(2*pi*0.875e6*time)+sin(2*pi*1.125e6*time)+sin(2*pi*1.375e6*time)+sin(2*pi*1.75e6*time)+sin(2*pi*2.25e6*time)+sin(2*pi*2.875e6*time)+sin(2*pi*3.625e6*time))
vmi ni o 0
rl i 0 10meg
cl i 0 0.7p
e1 p 0 i 0 1
r1 p c 1k
c1 c 0 106.1033p
.control
tran 2n 19u 0 2n
compose phasor_freq values 0.625e6 0.875e6 1.125e6 1.375e6 1.75e6 2.25e6 2.875e6 3.625e6
let phasor_from=2u
let phasor_to=10u
let phasor_signal=v(o)
.endc
.include ../../benches/measure/phasor.sp
.control
let loop_vo=phasor_value
let phasor_signal=v(i)
.endc
.include ../../benches/measure/phasor.sp
.control
let loop_vi=phasor_value
let phasor_from=11u
let phasor_to=19u
let phasor_signal=vz#branch
.endc
.include ../../benches/measure/phasor.sp
.control
let loop_ji=phasor_value
let phasor_signal=vmi#branch
.endc
.include ../../benches/measure/phasor.sp
.control
let loop_jo=phasor_value-loop_ji
let loop_freq=phasor_freq
.endc
.include ../../benches/measure/loop.sp
.control
let pm_tones_deg=loop_pm_deg
let fc_tones_mhz=loop_fc_hz/1e6
print pm_tones_deg fc_tones_mhz
.endc
.end
.end
