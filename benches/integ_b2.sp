essgmf integ_b2 damped integrator at the outputs
.param trim=4

* DUT
* damped by its own outputs, as in biquad_b
xdut vdd vss inp inn outn outp outp outn cm cm vcm vqb vbn rst rstb integ_b2

* LOADS
* the feedback transconductor of integ_b1, in an integrator damped by its own
* outputs, biquad_b's wire loads on the output nets and the IP's 0.5 pF output load
xfb vdd vss fbn fbp outn outp fbp fbn cmf cmf vcm vqb vbn rst rstb integ_b1
xwfp outp vss cparasitic c=20f
xwfn outn vss cparasitic c=20f
cop outp vss 0.5p
con outn vss 0.5p

.include integ_fixture.sp
.include ../cells/integ_b2.sp
.include ../cells/integ_b1.sp
.end
