essgmf model parameters of one gm_cell
.param vicm=0 trim=4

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

* QFG NODE
vrst rstp 0 {vdd}
rrst rstp rst 1k
vrstb rstbp 0 0
rrstb rstbp rstb 1k
vct qfg qfgs dc 0 ac 0
xsw vdd vss qfgs vqb rst rstb qfg_switch

* INPUTS
* one differential source, so a single dc sweep moves both gates
ebuf cmin 0 vcm 0 1
vdif dif 0 dc 0 ac 1
ecm cmi0 cmin 0 0 {vicm}
ep sigp cmi0 dif 0 0.5
en sign cmi0 dif 0 -0.5
rsp sigp inp 1k noisy=0
rsn sign inn 1k noisy=0

* OUTPUTS
* drains held at vcm, with the loads' gate from a real cmfb at the same level
ecmo ocm 0 vcm 0 1
vop outp ocp dc 0 ac 0
von outn ocn dc 0 ac 0 180
vmp ocp ocm 0
vmn ocn ocm 0
xcm vdd vss ocm ocm vcm cmi vbn cmfb

xdut vdd vss inp inn outp outn cmi qfg vqb vbn gm_cell

.control
save all
op
let ig_m2=@n.xdut.xm2p.nsg13_lv_pmos[ige]+@n.xdut.xm2n.nsg13_lv_pmos[ige]
set ig_m2=$&ig_m2

* TRANSCONDUCTANCE
ac lin 1 10k 10k
let gm_s=abs(i(vmp))
set gm=$&gm_s
let phase_10k=180/pi*cph(i(vmp))
set phase_10k=$&phase_10k
ac lin 1 1meg 1meg
let gm_phase_1m_deg=180/pi*cph(i(vmp))-$phase_10k
print gm_phase_1m_deg

* OUTPUT CONDUCTANCE
* differential drain drive, the current into each output per differential volt
alter vdif acmag=0
alter vop acmag=0.5
alter von acmag=0.5
ac lin 1 10 10
let go_s=abs(i(vmp))
set go=$&go_s

* QFG NODE CAPACITANCE
alter vop acmag=0
alter von acmag=0
alter vct acmag=1
ac lin 1 10k 10k
let c_qfg=abs(i(vct))/(2*pi*10e3)
let drift_v_s=abs($ig_m2)/c_qfg
print drift_v_s

* LARGE SIGNAL
* the differential output current against the differential input, for the third-order fit
dc vdif -0.3 0.3 0.005
let idiff=(i(vmp)-i(vmn))/2
wrdata cell_dc.txt idiff
let gm_s=$gm
let go_s=$go
print gm_s go_s
.endc
.end
