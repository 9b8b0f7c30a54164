essgmf integ_a2 damped integrator
.param trim=4

* DUT
* damped by its own outputs, as in biquad_a
xdut vdd vss inp inn outn outp outp outn cm cm vcm vqb vbn rst rstb integ_a2

* LOADS
* the filter's next stages: the feedback transconductor of integ_a1 and the
* input transconductor of integ_b1, each in an integrator damped by its own
* outputs, and biquad_a's wire loads on the output nets
xfb vdd vss fbn fbp outn outp fbp fbn cmf cmf vcm vqb vbn rst rstb integ_a1
xnx vdd vss outp outn nxn nxp nxp nxn cmx cmx vcm vqb vbn rst rstb integ_b1
xwfp outp vss cparasitic c=20f
xwfn outn vss cparasitic c=20f

.include integ_fixture.sp
.include ../cells/integ_a2.sp
.include ../cells/integ_a1.sp
.include ../cells/integ_b1.sp
.end
