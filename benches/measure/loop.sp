* LOOP GAIN AND PHASE MARGIN
* Middlebrook's double injection at one loop break, for AC vectors or tone phasors.
* loop_vo and loop_vi are the voltages on the driver and load sides of the break
* with a series voltage injected there, loop_jo and loop_ji the currents into the
* driver and load sides with a shunt current injected, all at the frequencies in
* loop_freq. Then Tv = -vo/vi, Ti = jo/ji and T = (Tv Ti - 1)/(Tv + Ti + 2), which
* holds for any loading at the break. loop_gain is T. At each frequency where |T|
* falls through 1, log|T| and the unwrapped phase are interpolated linearly in
* log f, and loop_pm_deg = 180 + phase is the smallest margin found, at loop_fc_hz.
* Without such a crossing the outputs stay unset, so the lines using them raise
* ngspice errors and void the run.
.control
let loop_pm_deg=0
let loop_fc_hz=0
unlet loop_pm_deg loop_fc_hz
let loop_tv=-loop_vo/loop_vi
let loop_ti=loop_jo/loop_ji
let loop_gain=(loop_tv*loop_ti-1)/(loop_tv+loop_ti+2)
let loop_db=db(loop_gain)
let loop_phase=180/pi*cph(loop_gain)
let loop_lf=log10(real(loop_freq))
let loop_n=length(loop_db)
let loop_found=0
let loop_worst=0
let loop_fc=0
let loop_k=0
while loop_k < loop_n-1
  let loop_d1=real(loop_db[loop_k])
  let loop_d2=real(loop_db[loop_k+1])
  if (loop_d1 ge 0) and (loop_d2 lt 0)
    let loop_x=loop_d1/(loop_d1-loop_d2)
    let loop_p1=real(loop_phase[loop_k])
    let loop_p2=real(loop_phase[loop_k+1])
    let loop_margin=180+loop_p1+loop_x*(loop_p2-loop_p1)
    if (loop_found eq 0) or (loop_margin lt loop_worst)
      let loop_worst=loop_margin
      let loop_f1=loop_lf[loop_k]
      let loop_f2=loop_lf[loop_k+1]
      let loop_fc=10^(real(loop_f1)+loop_x*real(loop_f2-loop_f1))
    end
    let loop_found=1
  end
  let loop_k=loop_k+1
end
if loop_found eq 0
  echo "Error: the loop gain does not fall through 0 dB"
else
  let loop_pm_deg=loop_worst
  let loop_fc_hz=loop_fc
end
.endc
