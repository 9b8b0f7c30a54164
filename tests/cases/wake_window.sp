wake measure with its end past the run
* wake_end lies beyond the transient, so the measure must fail
bvd vd 0 v=0.1*sin(2*pi*200e3*time)
bvc vc 0 v=0.5
rvd vd 0 1k
rvc vc 0 1k
.control
tran 2n 30u
let wake_vd=v(vd)
let wake_vc=v(vc)
let wake_starts=vector(1)
let wake_starts[0]=5u
let wake_end=40u
let wake_period=5u
let wake_step=0.25u
.endc
.include ../../benches/measure/wake.sp
.control
let amp_window_db=wake_amp[0]
print amp_window_db
.endc
.end
