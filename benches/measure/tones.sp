* TONE AMPLITUDES
* The two-tone form of the phasor measure: tone_signal over [tone_from, tone_to] at
* tone_f1 and tone_f2, a window that must hold a whole number of periods of both and
* lie inside the run. Leaves tone_a1, tone_a2 (peak amplitudes) and
* tone_ratio_db = 20 log10(a1/a2). The phasor inputs are cleared first, so a missing
* tone input or a bad window raises ngspice errors and voids the run instead of
* leaving a stale figure.
.control
let tone_a1=0
let tone_a2=0
let tone_ratio_db=0
unlet tone_a1 tone_a2 tone_ratio_db
let phasor_signal=0
let phasor_freq=0
let phasor_from=0
let phasor_to=0
unlet phasor_signal phasor_freq phasor_from phasor_to
let phasor_freq=vector(2)
let phasor_freq[0]=tone_f1
let phasor_freq[1]=tone_f2
let phasor_from=tone_from
let phasor_to=tone_to
let phasor_signal=tone_signal
.endc
.include phasor.sp
.control
let tone_a1=mag(phasor_value[0])
let tone_a2=mag(phasor_value[1])
let tone_ratio_db=20*log10(tone_a1/tone_a2)
.endc
