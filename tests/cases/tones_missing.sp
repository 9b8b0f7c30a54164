tone measure without a signal
* tone_signal is never set, so the measure must fail
bsig sig 0 v=0.1*sin(2*pi*200e3*time)
rsig sig 0 1k
.control
tran 2n 21u
let tone_from=11u
let tone_to=21u
let tone_f1=200e3
let tone_f2=6e6
.endc
.include ../../benches/measure/tones.sp
.control
let ratio_missing_db=tone_ratio_db
print ratio_missing_db
.endc
.end
