* biquad_b: Q = 1.307
.subckt biquad_b vdd vss inp inn outp outn vcm vqb vbn rst rstb

* INTEGRATORS
* the first takes the input and the inverted output, the second damps itself
xi1 vdd vss inp inn outn outp midp midn cm1 cm1 vcm vqb vbn rst rstb integ_b1
xi2 vdd vss midp midn outn outp outp outn cm2 cm2 vcm vqb vbn rst rstb integ_b2

* WIRE LOADS
* estimated, about 100 um of Metal2 each between the two integrators
xwmp midp vss cparasitic c=15f
xwmn midn vss cparasitic c=15f
xwfp outp vss cparasitic c=20f
xwfn outn vss cparasitic c=20f

.ends biquad_b
