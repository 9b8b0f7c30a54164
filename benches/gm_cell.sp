essgmf gm_cell characterisation
.param vicm=0 vswing=0.05 trim=4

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
* tied to vqb, as in every operating point of the filter
vrst rstp 0 {vdd}
rrst rstp rst 1k
vrstb rstbp 0 0
rrstb rstbp rstb 1k
vct qfg qfgs dc 0 ac 0
xsw vdd vss qfgs vqb rst rstb qfg_switch

* INPUTS
* differential drive of one integrator input, 1 kOhm per side, noiseless
ebuf cmin 0 vcm 0 1
vip sigp cmin dc {vicm+vswing} ac 0.5
vin sign cmin dc {vicm-vswing} ac 0.5 180
rsp sigp inp 1k noisy=0
rsn sign inn 1k noisy=0

* OUTPUTS
* drains held at vcm, or swung against their own gates by vswing, and the
* loads' gate from a real cmfb that sees the same levels
ecmo ocm 0 vcm 0 1
vop outp ocp dc {vswing} ac 0
von outn ocn dc {-vswing} ac 0 180
vmp ocp ocm 0
vmn ocn ocm 0
xcm vdd vss ocm ocm vcm cmi vbn cmfb
hp np 0 vmp 1
hn nn 0 vmn 1

xdut vdd vss inp inn outp outn cmi qfg vqb vbn gm_cell

* TEMPERATURE
* read back for kT in the noise factor
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg noisy=0

.include fixture.sp

.control
save all
op

* SATURATION MARGINS
* input high on xinpu while its drain (outn) is low, so each pair of devices shows both
* states. The upper device of each input self-cascode is the one that must saturate.
let sat_in_hi_mv=1000*(@n.xdut.xinpu.nsg13_lv_nmos[vds]-@n.xdut.xinpu.nsg13_lv_nmos[vdss])
let sat_in_lo_mv=1000*(@n.xdut.xinnu.nsg13_lv_nmos[vds]-@n.xdut.xinnu.nsg13_lv_nmos[vdss])
let sat_tail_p_mv=1000*(@n.xdut.xtp.nsg13_lv_nmos[vds]-@n.xdut.xtp.nsg13_lv_nmos[vdss])
let sat_tail_n_mv=1000*(@n.xdut.xtn.nsg13_lv_nmos[vds]-@n.xdut.xtn.nsg13_lv_nmos[vdss])
let sat_m1_p_mv=1000*(@n.xdut.xm1p.nsg13_lv_pmos[vds]-@n.xdut.xm1p.nsg13_lv_pmos[vdss])
let sat_m1_n_mv=1000*(@n.xdut.xm1n.nsg13_lv_pmos[vds]-@n.xdut.xm1n.nsg13_lv_pmos[vdss])
let sat_m2_p_mv=1000*(@n.xdut.xm2p.nsg13_lv_pmos[vds]-@n.xdut.xm2p.nsg13_lv_pmos[vdss])
let sat_m2_n_mv=1000*(@n.xdut.xm2n.nsg13_lv_pmos[vds]-@n.xdut.xm2n.nsg13_lv_pmos[vdss])
let sat_inl_hi_mv=1000*(@n.xdut.xinpl.nsg13_lv_nmos[vds]-@n.xdut.xinpl.nsg13_lv_nmos[vdss])
let sat_inl_lo_mv=1000*(@n.xdut.xinnl.nsg13_lv_nmos[vds]-@n.xdut.xinnl.nsg13_lv_nmos[vdss])
print sat_inl_hi_mv sat_inl_lo_mv
print sat_in_hi_mv sat_in_lo_mv sat_tail_p_mv sat_tail_n_mv sat_m1_p_mv sat_m1_n_mv sat_m2_p_mv sat_m2_n_mv
let ig_m2_pa=1e12*(@n.xdut.xm2p.nsg13_lv_pmos[ige]+@n.xdut.xm2n.nsg13_lv_pmos[ige])

* QFG DRIFT
* from the gate current of both M2 on one node and its capacitance from a 10 kHz probe
alterparam vswing=0
reset
op
let ig_m2_pa=1e12*(@n.xdut.xm2p.nsg13_lv_pmos[ige]+@n.xdut.xm2n.nsg13_lv_pmos[ige])
print ig_m2_pa
set kelvin=$&v(kelvin)
* each analysis opens a new plot, so results travel between them as variables
set ig_m2=$&ig_m2_pa
alter vct acmag=1
alter vip acmag=0
alter vin acmag=0
ac lin 1 10k 10k
let c_qfg_pf=1e12*abs(i(vct))/(2*pi*10e3)
let drift_mv_us=abs($ig_m2)/c_qfg_pf*1e-3
print c_qfg_pf drift_mv_us

* TRANSCONDUCTANCE AND OUTPUT RESISTANCE
alter vct acmag=0
alter vip acmag=0.5
alter vin acmag=0.5
ac lin 1 10k 10k
let gm_us=1e6*abs(i(vmp))
print gm_us
set gm=$&gm_us
alter vip acmag=0
alter vin acmag=0
alter vop acmag=0.5
alter von acmag=0.5
ac lin 1 10 10
let rout_mohm=1e-6*0.5/abs(i(vmp))
let integ_gain_db=20*log10($gm*rout_mohm)
print rout_mohm integ_gain_db

* NOISE FACTOR
* input-referred differential noise at 100 kHz against 4kT/Gm; the short-circuit
* output currents come out as volts on np and nn, so v(np,nn) is twice Gm times vn
alter vop acmag=0
alter von acmag=0
noise v(np,nn) vip dec 1 100k 1meg
setplot previous
let noise_factor=onoise_spectrum[0]^2/(16*1.380649e-23*$kelvin*$gm*1e-6)
let vn_in_nv=1e9*onoise_spectrum[0]/(2*$gm*1e-6)
print noise_factor vn_in_nv
.endc
.end
