* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ven enp 0 {vdd}
ren enp en 1k
venb enbp 0 0
renb enbp enb 1k
vt2 t2p 0 {vdd*floor(trim/4)}
vt1 t1p 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0p 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2p trim2 1k
rt1 t1p trim1 1k
rt0 t0p trim0 1k
xref vdd iref ref_mirror
xbias vdd vss iref en enb trim2 trim1 trim0 vbn vcm vqb bias_ok bias
rvcm vcm vss 1meg

* QFG GATES
* tied to vqb, as in every operating point of the filter
vrst rstp 0 {vdd}
rrst rstp rst 1k
vrstb rstbp 0 0
rrstb rstbp rstb 1k

* SIGNAL
vsp sigp 0 dc 0 ac 0.5
vsn sign 0 dc 0 ac -0.5
xin vcm inp inn sigp sign input_source

.include fixture.sp
.include ../cells/gm_cell.sp
.include ../cells/cmfb.sp
.include ../cells/qfg_switch.sp
.include ../cells/bias.sp

* UNITY-GAIN FREQUENCY
* The DUT is damped by its own outputs, so its response is Gm/(Gm + s C) and
* the -3 dB frequency is Gm/(2 pi C).
.control
op
ac dec 50 10k 100meg
let gain=db(v(outp)-v(outn))
meas ac dc_gain_db find gain at=10k
let g3=gain-dc_gain_db+3
meas ac fu when g3=0 fall=1
let fu_mhz=fu/1e6
print dc_gain_db fu_mhz
.endc
