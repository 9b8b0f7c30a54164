tone measure with a window past the end of the run
* tone_to lies beyond the transient, so the integrals fail
bsig sig 0 v=0.1*sin(2*pi*200e3*time)+1e-3*sin(2*pi*6e6*time)
rsig sig 0 1k
.control
tran 2n 21u
let tone_signal=v(sig)
let tone_from=11u
let tone_to=31u
let tone_f1=200e3
let tone_f2=6e6
.endc
.include ../../benches/measure/tones.sp
.control
let ratio_window_db=tone_ratio_db
print ratio_window_db
.endc
.end
