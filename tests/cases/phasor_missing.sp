phasor measure without a signal
* phasor_signal is never set, so the measure must fail and leave no phasor
bsig sig 0 v=0.1*cos(2*pi*1e6*time)
rsig sig 0 1k
.control
tran 2n 9u
compose phasor_freq values 1e6 2e6
let phasor_from=1u
let phasor_to=9u
.endc
.include ../../benches/measure/phasor.sp
.control
let phasor_mag=mag(phasor_value)
let amp_missing_mv=1000*phasor_mag[0]
print amp_missing_mv
.endc
.end
