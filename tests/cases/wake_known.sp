wake measure against a known envelope
* A 200 kHz tone whose amplitude is 0.1*(1 - 0.5 exp(-t/2u)) and a common mode
* of 0.5 + 0.02 exp(-t/2u), so from 5 us on the amplitude error is
* -20 log10(1 - 0.5 exp(-2.5)) = 0.3798 dB at most and the common-mode error
* 20 exp(-2.5) = 1.642 mV; from 1 us on, 2.6225 dB and 12.131 mV
bvd vd 0 v=0.1*(1-0.5*exp(-time/2u))*sin(2*pi*200e3*time)
bvc vc 0 v=0.5+0.02*exp(-time/2u)
rvd vd 0 1k
rvc vc 0 1k
.control
tran 2n 60u
let wake_vd=v(vd)
let wake_vc=v(vc)
let wake_starts=vector(2)
let wake_starts[0]=5u
let wake_starts[1]=1u
let wake_end=60u
let wake_period=5u
let wake_step=0.05u
.endc
.include ../../benches/measure/wake.sp
.control
print wake_amp wake_cm
.endc
.end
