tone measure with the small tone as the first
* the same signal with f1 and f2 swapped, so the ratio must come out at -40 dB
bsig sig 0 v=0.1*sin(2*pi*200e3*time)+1e-3*sin(2*pi*6e6*time+0.3)
rsig sig 0 1k
.control
tran 2n 21u
let tone_signal=v(sig)
let tone_from=11u
let tone_to=21u
let tone_f1=6e6
let tone_f2=200e3
.endc
.include ../../benches/measure/tones.sp
.control
let ratio_swapped_db=tone_ratio_db
print ratio_swapped_db
.endc
.end
