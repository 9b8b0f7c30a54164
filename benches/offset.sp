essgmf output offset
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
vsp sigp 0 0
vsn sign 0 0
xin vcm inp inn sigp sign input_source

* DUT
xdut vdd vss inp inn outp outn vcm iref en qfg_rst bias_ok trim2 trim1 trim0 essgmf
cop outp vss 0.5p
con outn vss 0.5p
rvcm vcm vss 1meg

.include fixture.sp
.include ip.sp

.control
op
let vos_mv=1000*(v(outp)-v(outn))
print vos_mv

* OUTPUT COMMON MODE
* each integrator's output common mode against vcm, printed once for each
let cm_err_mv=1000*((v(xdut.xcore.xba.midp)+v(xdut.xcore.xba.midn))/2-v(vcm))
print cm_err_mv
let cm_err_mv=1000*((v(xdut.xcore.midp)+v(xdut.xcore.midn))/2-v(vcm))
print cm_err_mv
let cm_err_mv=1000*((v(xdut.xcore.xbb.midp)+v(xdut.xcore.xbb.midn))/2-v(vcm))
print cm_err_mv
let cm_err_mv=1000*((v(outp)+v(outn))/2-v(vcm))
print cm_err_mv
.endc
.end
