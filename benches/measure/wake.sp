* WAKE ERRORS
* The final amplitude and common mode come from the last period before wake_end.
* For each entry of wake_starts, wake_amp holds the largest deviation in dB of the
* amplitude ((max - min)/2 over one period, windows stepped by wake_step) from the
* final one, and wake_cm the largest deviation in mV of the common mode. A start
* that leaves no whole window, or an end past the run, removes wake_vd, so the lines
* below raise ngspice errors and void the run instead of leaving a stale figure.
.control
let wake_amp=0
let wake_cm=0
unlet wake_amp wake_cm
let wake_last=wake_end-wake_period
let wake_bad=(wake_end gt time[length(time)-1]*(1+1e-9)) or (wake_step le 0) or (wake_period le 0)
let wake_bad=wake_bad or (vecmin(wake_starts) lt time[0]) or (vecmax(wake_starts) gt wake_last)
if wake_bad
  echo "Error: wake window is outside the run"
  unlet wake_vd
end
meas tran wake_fmax max wake_vd from=$&wake_last to=$&wake_end
meas tran wake_fmin min wake_vd from=$&wake_last to=$&wake_end
meas tran wake_cfinal avg wake_vc from=$&wake_last to=$&wake_end
let wake_afinal=(wake_fmax-wake_fmin)/2
let wake_count=length(wake_starts)
let wake_amp=vector(wake_count)
let wake_cm=vector(wake_count)
let wake_k=0
while wake_k < wake_count
  let wake_t1=wake_starts[wake_k]
  let wake_worst=0
  while wake_t1 < wake_last+wake_step/2
    let wake_t2=wake_t1+wake_period
    meas tran wake_wmax max wake_vd from=$&wake_t1 to=$&wake_t2
    meas tran wake_wmin min wake_vd from=$&wake_t1 to=$&wake_t2
    let wake_err=abs(20*log10((wake_wmax-wake_wmin)/2/wake_afinal))
    if wake_err > wake_worst
      let wake_worst=wake_err
    end
    let wake_t1=wake_t1+wake_step
  end
  let wake_amp[wake_k]=wake_worst
  let wake_t1=wake_starts[wake_k]
  meas tran wake_cmax max wake_vc from=$&wake_t1 to=$&wake_end
  meas tran wake_cmin min wake_vc from=$&wake_t1 to=$&wake_end
  let wake_cm[wake_k]=1000*max(abs(wake_cmax-wake_cfinal), abs(wake_cmin-wake_cfinal))
  let wake_k=wake_k+1
end
.endc
