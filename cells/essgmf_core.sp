* essgmf_core: bias and the two biquads
.subckt essgmf_core vdd vss inp inn outp outn vcm iref en enb rst rstb bias_ok trim2 trim1 trim0

xbias vdd vss iref en enb trim2 trim1 trim0 vbn vcm vqb bias_ok bias

* FILTER
xba vdd vss inp inn midp midn vcm vqb vbn rst rstb biquad_a
xbb vdd vss midp midn outp outn vcm vqb vbn rst rstb biquad_b

* WIRE LOADS
* estimated from a floorplan of two rows of integrators, about 300 um per bias net
xwmp midp vss cparasitic c=30f
xwmn midn vss cparasitic c=30f
xwbn vbn vss cparasitic c=60f
xwcm vcm vss cparasitic c=60f
xwqb vqb vss cparasitic c=60f
xwrs rst vss cparasitic c=60f
xwrb rstb vss cparasitic c=60f

.ends essgmf_core
