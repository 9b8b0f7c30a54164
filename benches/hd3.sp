essgmf third harmonic
.param trim=4 vicm=0

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven enp 0 {vdd}
ren enp en 1k
vqr qrp 0 {vdd}
rqr qrp qfg_rst 1k
vt2 t2p 0 {vdd*floor(trim/4)}
vt1 t1p 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0p 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2p trim2 1k
rt1 t1p trim1 1k
rt0 t0p trim0 1k
xref vdd iref ref_mirror

* SIGNAL
* 200 mVpp differential at 200 kHz, vicm moves the input common mode off vcm
vsp sigp 0 sin({vicm} 50m 200k)
vsn sign 0 sin({vicm} -50m 200k)
xin vcm inp inn sigp sign input_source

* DUT
xdut vdd vss inp inn outp outn vcm iref en qfg_rst bias_ok trim2 trim1 trim0 essgmf
cop outp vss 0.5p
con outn vss 0.5p
rvcm vcm vss 1meg

.include fixture.sp
.include ip.sp

* NOMINAL COMMON MODE
* 5 us to settle, then two periods of 200 kHz. A 10 ns step gives hd3 within 0.01 dB
* of a 2.5 ns one.
.control
save v(outp) v(outn)
tran 10n 15u 0 10n
let tone_signal=v(outp)-v(outn)
let tone_from=5u
let tone_to=15u
let tone_f1=200e3
let tone_f2=600e3
.endc
.include measure/tones.sp
.control
let hd3_dbc=-tone_ratio_db
let hd3_fund_mv=1000*tone_a1
print hd3_dbc hd3_fund_mv
.endc

* COMMON MODE 30 MV HIGH AND LOW
.control
alterparam vicm=30m
reset
tran 10n 15u 0 10n
let tone_signal=v(outp)-v(outn)
let tone_from=5u
let tone_to=15u
let tone_f1=200e3
let tone_f2=600e3
.endc
.include measure/tones.sp
.control
let hd3_cm_hi_dbc=-tone_ratio_db
print hd3_cm_hi_dbc
alterparam vicm=-30m
reset
tran 10n 15u 0 10n
let tone_signal=v(outp)-v(outn)
let tone_from=5u
let tone_to=15u
let tone_f1=200e3
let tone_f2=600e3
.endc
.include measure/tones.sp
.control
let hd3_cm_lo_dbc=-tone_ratio_db
print hd3_cm_lo_dbc
.endc
.end
