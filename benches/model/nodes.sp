essgmf model parameters: differential capacitance of each integrator node
.param trim=4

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
vrst rstp 0 {vdd}
rrst rstp rst 1k
vrstb rstbp 0 0
rrstb rstbp rstb 1k

* quiet inputs at vcm
ebuf cmin 0 vcm 0 1

* NODE A1
* integ_a1 into integ_a2's input, as in biquad_a
xa1 vdd vss cmin cmin cmin cmin n1p n1n c1 c1 vcm vqb vbn rst rstb integ_a1
xl1 vdd vss n1p n1n l1n l1p l1p l1n k1 k1 vcm vqb vbn rst rstb integ_a2
xw1p n1p vss cparasitic c=15f
xw1n n1n vss cparasitic c=15f
ip1 vss n1p dc 0 ac 0.5
in1 vss n1n dc 0 ac 0.5 180

* NODE A2
* integ_a2 damped by its own outputs, feeding back to integ_a1 and on to integ_b1
xa2 vdd vss cmin cmin n2n n2p n2p n2n c2 c2 vcm vqb vbn rst rstb integ_a2
xl2a vdd vss cmin cmin n2n n2p l2p l2n k2a k2a vcm vqb vbn rst rstb integ_a1
xl2b vdd vss n2p n2n cmin cmin m2p m2n k2b k2b vcm vqb vbn rst rstb integ_b1
xw2p n2p vss cparasitic c=50f
xw2n n2n vss cparasitic c=50f
ip2 vss n2p dc 0 ac 0.5
in2 vss n2n dc 0 ac 0.5 180

* NODE B1
xb1 vdd vss cmin cmin cmin cmin n3p n3n c3 c3 vcm vqb vbn rst rstb integ_b1
xl3 vdd vss n3p n3n l3n l3p l3p l3n k3 k3 vcm vqb vbn rst rstb integ_b2
xw3p n3p vss cparasitic c=15f
xw3n n3n vss cparasitic c=15f
ip3 vss n3p dc 0 ac 0.5
in3 vss n3n dc 0 ac 0.5 180

* NODE B2
* integ_b2 damped by its own outputs, feeding back to integ_b1, with the output load
xb2 vdd vss cmin cmin n4n n4p n4p n4n c4 c4 vcm vqb vbn rst rstb integ_b2
xl4 vdd vss cmin cmin n4n n4p l4p l4n k4 k4 vcm vqb vbn rst rstb integ_b1
xw4p n4p vss cparasitic c=20f
xw4n n4n vss cparasitic c=20f
cop n4p vss 0.5p
con n4n vss 0.5p
ip4 vss n4p dc 0 ac 0.5
in4 vss n4n dc 0 ac 0.5 180

.control
op
ac lin 1 1meg 1meg
let w=2*pi*real(frequency)
let y1=0.5/(v(n1p)-v(n1n))
let y2=0.5/(v(n2p)-v(n2n))
let y3=0.5/(v(n3p)-v(n3n))
let y4=0.5/(v(n4p)-v(n4n))
let c_a1=imag(y1)/w
let c_a2=imag(y2)/w
let c_b1=imag(y3)/w
let c_b2=imag(y4)/w
let g_a1=real(y1)
let g_a2=real(y2)
let g_b1=real(y3)
let g_b2=real(y4)
print c_a1 c_a2 c_b1 c_b2 g_a1 g_a2 g_b1 g_b2
.endc
.end
