wake measure without a difference signal
* wake_vd is never set, so the measure must fail
bvc vc 0 v=0.5
rvc vc 0 1k
.control
tran 2n 30u
let wake_vc=v(vc)
let wake_starts=vector(1)
let wake_starts[0]=5u
let wake_end=30u
let wake_period=5u
let wake_step=0.25u
.endc
.include ../../benches/measure/wake.sp
.control
let amp_missing_db=wake_amp[0]
print amp_missing_db
.endc
.end
