* TONE AMPLITUDES
* Correlates tone_signal with sine and cosine at tone_f1 and tone_f2 over
* [tone_from, tone_to], which must hold a whole number of periods of both and lie
* inside the run. Leaves tone_a1, tone_a2 (peak amplitudes) and
* tone_ratio_db = 20 log10(a1/a2). A bad window removes tone_signal, so the lines
* below raise ngspice errors and void the run instead of leaving a stale figure.
.control
let tone_a1=0
let tone_a2=0
let tone_ratio_db=0
unlet tone_a1 tone_a2 tone_ratio_db
let tone_span=tone_to-tone_from
let tone_cycles1=tone_span*tone_f1
let tone_cycles2=tone_span*tone_f2
let tone_bad=(tone_from lt time[0]) or (tone_to gt time[length(time)-1]*(1+1e-9)) or (tone_span le 0)
let tone_bad=tone_bad or (abs(tone_cycles1-floor(tone_cycles1+0.5)) gt 1e-3) or (abs(tone_cycles2-floor(tone_cycles2+0.5)) gt 1e-3)
if tone_bad
  echo "Error: tone window is outside the run or not whole periods of both tones"
  unlet tone_signal
end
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
