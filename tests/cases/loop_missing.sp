loop measure without the current injection
* loop_ji is never set, so the measure must fail
r1 a 0 1k
.control
op
let loop_x=5+vector(291)/100
let loop_freq=10^loop_x
let loop_t=10^(2-(loop_x-5))*(cos(-2)+j(sin(-2)))
let loop_vo=-(2*loop_t+1)
let loop_vi=loop_t*0+1
let loop_jo=2*loop_t+1
.endc
.include ../../benches/measure/loop.sp
.control
let pm_missing_deg=loop_pm_deg
print pm_missing_deg
.endc
.end
