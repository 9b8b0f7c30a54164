phasor measure against known tones
* 100 mV at 1 MHz with a phase of 0.5 rad against cosine and 20 mV of sine at
* 1.125 MHz, which is -pi/2 against cosine
bsig sig 0 v=0.1*cos(2*pi*1e6*time+0.5)+0.02*sin(2*pi*1.125e6*time)
rsig sig 0 1k
.control
tran 2n 9u
let phasor_signal=v(sig)
compose phasor_freq values 1e6 1.125e6
let phasor_from=1u
let phasor_to=9u
.endc
.include ../../benches/measure/phasor.sp
.control
let phasor_mag=mag(phasor_value)
let phasor_rad=ph(phasor_value)
let amp_1m_mv=1000*phasor_mag[0]
let phase_1m_rad=phasor_rad[0]
let amp_1m125_mv=1000*phasor_mag[1]
let phase_1m125_rad=phasor_rad[1]
print amp_1m_mv phase_1m_rad amp_1m125_mv phase_1m125_rad
.endc
.end
