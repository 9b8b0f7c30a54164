essgmf output noise
.param trim=4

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
vsp sigp 0 dc 0 ac 0.5
vsn sign 0 dc 0 ac -0.5
xin vcm inp inn sigp sign quiet_source

* DUT
xdut vdd vss inp inn outp outn vcm iref en qfg_rst bias_ok trim2 trim1 trim0 essgmf
cop outp vss 0.5p
con outn vss 0.5p
rvcm vcm vss 1meg

* QUIET INPUT SOURCE
* the fixture's input source with noiseless resistors, so the figure is the IP's own
.subckt quiet_source vcm inp inn sigp sign
ebuf cm 0 vcm 0 1
ep srcp cm sigp 0 1
en srcn cm sign 0 1
rp srcp inp 1k noisy=0
rn srcn inn 1k noisy=0
.ends quiet_source

.include fixture.sp
.include ip.sp

.control
* BAND NOISE
* onoise_total is already the rms voltage (V), unless sqrnoise is set. The decade grid
* ends at 1.995 MHz, where the filter is 24 dB down.
noise v(outp,outn) vsp dec 50 1k 2meg
setplot noise2
let vn_uvrms=onoise_total*1e6
print vn_uvrms
setplot noise1
wrdata noise_density.txt onoise_spectrum

* SPOT NOISE
noise v(outp,outn) vsp lin 1 100k 100k
setplot noise3
let vn_100k_nv=onoise_spectrum*1e9
print vn_100k_nv
.endc
.end
