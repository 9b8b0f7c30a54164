wake measure with the worst deviation late in the record
* A steady 0.1 V tone with a Gaussian bump of +20% at 40 us (width 2 us) and a
* common-mode dip of 5 mV at 30 us, so the worst windows come last and the
* starts are given in the opposite order. Expected from windows computed outside
* ngspice on a 1 ns grid: 1.117 dB and 5.000 mV from both starts.
bvd vd 0 v=0.1*(1+0.2*exp(-((time-40u)/2u)^2))*sin(2*pi*200e3*time)
bvc vc 0 v=0.5-0.005*exp(-((time-30u)/2u)^2)
rvd vd 0 1k
rvc vc 0 1k
.control
tran 2n 60u
let wake_vd=v(vd)
let wake_vc=v(vc)
let wake_starts=vector(2)
let wake_starts[0]=20u
let wake_starts[1]=5u
let wake_end=60u
let wake_period=5u
let wake_step=0.05u
.endc
.include ../../benches/measure/wake.sp
.control
let amp_late20_db=wake_amp[0]
let cm_late20_mv=wake_cm[0]
let amp_late5_db=wake_amp[1]
let cm_late5_mv=wake_cm[1]
print amp_late20_db cm_late20_mv amp_late5_db cm_late5_mv
.endc
.end
