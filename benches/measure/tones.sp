* TONE AMPLITUDES
* Correlates tone_signal with sine and cosine at tone_f1 and tone_f2 over
* [tone_from, tone_to], which must hold a whole number of periods of both.
* Leaves tone_a1, tone_a2 (peak amplitudes) and tone_ratio_db = 20 log10(a1/a2).
.control
let tone_span=tone_to-tone_from
let tone_p1=tone_signal*sin(2*pi*tone_f1*time)
let tone_q1=tone_signal*cos(2*pi*tone_f1*time)
let tone_p2=tone_signal*sin(2*pi*tone_f2*time)
let tone_q2=tone_signal*cos(2*pi*tone_f2*time)
meas tran tone_ip1 integ tone_p1 from=$&tone_from to=$&tone_to
meas tran tone_iq1 integ tone_q1 from=$&tone_from to=$&tone_to
meas tran tone_ip2 integ tone_p2 from=$&tone_from to=$&tone_to
meas tran tone_iq2 integ tone_q2 from=$&tone_from to=$&tone_to
let tone_a1=2/tone_span*sqrt(tone_ip1^2+tone_iq1^2)
let tone_a2=2/tone_span*sqrt(tone_ip2^2+tone_iq2^2)
let tone_ratio_db=20*log10(tone_a1/tone_a2)
.endc
