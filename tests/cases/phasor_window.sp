phasor measure over a window of partial periods
* 7.9 us holds 7.9 periods of 1 MHz and 15.8 of 2 MHz, so the measure must fail
bsig sig 0 v=0.1*cos(2*pi*1e6*time)
rsig sig 0 1k
.control
tran 2n 9u
let phasor_signal=v(sig)
compose phasor_freq values 1e6 2e6
let phasor_from=1.1u
let phasor_to=9u
.endc
.include ../../benches/measure/phasor.sp
.control
let phasor_mag=mag(phasor_value)
let amp_window_mv=1000*phasor_mag[0]
print amp_window_mv
.endc
.end
