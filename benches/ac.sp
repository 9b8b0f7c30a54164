essgmf frequency response
.param vicm=0 trim=4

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
vsp sigp 0 dc {vicm} ac 0.5
vsn sign 0 dc {vicm} ac -0.5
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
ac dec 50 10 10meg
let gain=db(v(outp)-v(outn))
meas ac dc_gain_db find gain at=10
let g3=gain-dc_gain_db+3
meas ac f3db when g3=0 fall=1
let f3db_mhz=f3db/1e6
print f3db_mhz

* RESPONSE FOR THE DATASHEET
wrdata ac_response.txt gain
.endc
.end
