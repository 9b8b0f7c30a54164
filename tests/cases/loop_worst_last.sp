loop measure with the smaller margin at the second crossing
* A synthetic loop gain over 10^5 to 10^7.9 Hz whose gain in dB, -20 (x-6.03)(x-6.5)(x-7.07)
* with x = log10(f), falls through 0 dB at 10^6.03 and 10^7.07 Hz and rises between.
* Injections with Tv = Ti = 2T + 1 make the measure give back T.
r1 a 0 1k
.control
op
let loop_x=5+vector(291)/100
let loop_freq=10^loop_x
let loop_gdb=-20*(loop_x-6.03)*(loop_x-6.5)*(loop_x-7.07)
* phase -90 - 30 (x - 5) deg: margins 59.1 deg at 1.0715 MHz and 27.9 deg at 11.749 MHz
let loop_pdeg=-90-30*(loop_x-5)
let loop_rad=pi/180*loop_pdeg
let loop_t=10^(loop_gdb/20)*(cos(loop_rad)+j(sin(loop_rad)))
let loop_vo=-(2*loop_t+1)
let loop_vi=loop_t*0+1
let loop_jo=2*loop_t+1
let loop_ji=loop_t*0+1
.endc
.include ../../benches/measure/loop.sp
.control
let pm_last_deg=loop_pm_deg
let fc_last_mhz=loop_fc_hz/1e6
print pm_last_deg fc_last_mhz
.endc
.end
