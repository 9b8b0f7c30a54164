* TONE PHASORS
* Correlates phasor_signal with cosine and sine at each of the two or more
* frequencies in phasor_freq over [phasor_from, phasor_to], which must lie inside
* the run and hold a whole number of periods of every tone. Leaves the complex
* vector phasor_value, whose magnitude is each tone's peak amplitude and whose
* angle is its phase against cos(2 pi f time). A bad window removes phasor_signal,
* so the lines below raise ngspice errors and void the run, and phasor_value is set
* only when every tone's two integrals were measured, so a missing signal leaves it
* unset instead of zero.
.control
let phasor_value=0
unlet phasor_value
let phasor_span=phasor_to-phasor_from
let phasor_n=length(phasor_freq)
let phasor_bad=(phasor_n lt 2) or (phasor_from lt time[0]) or (phasor_to gt time[length(time)-1]*(1+1e-9)) or (phasor_span le 0)
let phasor_k=0
while (phasor_n ge 2) and (phasor_k < phasor_n)
  let phasor_cycles=phasor_span*phasor_freq[phasor_k]
  let phasor_bad=phasor_bad or (abs(phasor_cycles-floor(phasor_cycles+0.5)) gt 1e-3)
  let phasor_k=phasor_k+1
end
if phasor_bad
  echo "Error: phasor window is outside the run or not whole periods of every tone, or fewer than two tones"
  unlet phasor_signal
end
let phasor_re=vector(phasor_n)
let phasor_im=vector(phasor_n)
let phasor_k=0
let phasor_done=0
while phasor_k < phasor_n
  let phasor_w=2*pi*phasor_freq[phasor_k]
  let phasor_c=phasor_signal*cos(phasor_w*time)
  let phasor_s=phasor_signal*sin(phasor_w*time)
  let phasor_ic=0
  let phasor_is=0
  unlet phasor_ic phasor_is
  meas tran phasor_ic integ phasor_c from=$&phasor_from to=$&phasor_to
  meas tran phasor_is integ phasor_s from=$&phasor_from to=$&phasor_to
  let phasor_re[phasor_k]=2/phasor_span*phasor_ic
  let phasor_im[phasor_k]=-2/phasor_span*phasor_is
  let phasor_done=phasor_done+1+0*phasor_ic+0*phasor_is
  let phasor_k=phasor_k+1
end
if (phasor_bad eq 0) and (phasor_done eq phasor_n)
  let phasor_value=phasor_re+j(phasor_im)
end
.endc
