tone measure against known tones
* 100 mV at 200 kHz, 1 mV at 6 MHz and 3 mV at 600 kHz with a phase, so the
* 200k/6M ratio is 40 dB and the 200k/600k ratio is 30.46 dB
bsig sig 0 v=0.1*sin(2*pi*200e3*time)+1e-3*sin(2*pi*6e6*time+0.3)+3e-3*cos(2*pi*600e3*time)
rsig sig 0 1k
.control
tran 2n 21u
let tone_signal=v(sig)
let tone_from=11u
let tone_to=21u
let tone_f1=200e3
let tone_f2=6e6
.endc
.include ../../benches/measure/tones.sp
.control
let a1_6m_mv=1000*tone_a1
let a2_6m_mv=1000*tone_a2
let ratio_6m_db=tone_ratio_db
print a1_6m_mv a2_6m_mv ratio_6m_db
let tone_f2=600e3
.endc
.include ../../benches/measure/tones.sp
.control
let a2_600k_mv=1000*tone_a2
let ratio_600k_db=tone_ratio_db
print a2_600k_mv ratio_600k_db
.endc
.end
