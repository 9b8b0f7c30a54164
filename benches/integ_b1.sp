essgmf integ_b1 first integrator of biquad B
.param trim=4

* DUT
* damped by its own outputs in place of integ_b2's
xdut vdd vss inp inn outn outp outp outn cm cm vcm vqb vbn rst rstb integ_b1

* LOADS
* the filter's next stage: the input transconductor of integ_b2, in an integrator
* damped by its own outputs, and biquad_b's wire loads between the two
xnx vdd vss outp outn nxn nxp nxp nxn cmx cmx vcm vqb vbn rst rstb integ_b2
xwmp outp vss cparasitic c=15f
xwmn outn vss cparasitic c=15f

.include integ_fixture.sp
.include ../cells/integ_b1.sp
.include ../cells/integ_b2.sp
.end
