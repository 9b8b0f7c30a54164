loop measure on a loop gain that never reaches 0 dB
* a constant 20 dB, so there is no crossover and the measure must fail
r1 a 0 1k
.control
op
let loop_x=5+vector(291)/100
let loop_freq=10^loop_x
let loop_gdb=loop_x*0+20
let loop_pdeg=loop_x*0-90
let loop_rad=pi/180*loop_pdeg
let loop_t=10^(loop_gdb/20)*(cos(loop_rad)+j(sin(loop_rad)))
let loop_vo=-(2*loop_t+1)
let loop_vi=loop_t*0+1
let loop_jo=2*loop_t+1
let loop_ji=loop_t*0+1
.endc
.include ../../benches/measure/loop.sp
.control
let pm_flat_deg=loop_pm_deg
print pm_flat_deg
.endc
.end
