wake measure against a known envelope
* A 200 kHz tone whose amplitude is 0.1*(1 - 0.5 exp(-t/2u)) and a common mode
* of 0.5 + 0.02 exp(-t/2u). The common-mode error from 5 us on is 20 exp(-2.5) =
* 1.642 mV and from 1 us on 12.131 mV. The amplitude error over one-period windows
* is 0.1234 dB from 5 us and 0.672 dB from 1 us, from the same windows computed
* outside ngspice on a 1 ns grid; the envelope alone bounds them by 0.380 and 2.62 dB.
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
let amp_from5_db=wake_amp[0]
let cm_from5_mv=wake_cm[0]
let amp_from1_db=wake_amp[1]
let cm_from1_mv=wake_cm[1]
print amp_from5_db cm_from5_mv amp_from1_db cm_from1_mv
.endc
.end
