* gm_cell: degenerated nMOS pair with QFG self-cascode loads
* Junction areas and perimeters: as, ad, ps and pd are left at 0 on every MOS, so the
* kit's sg13_lv subcircuit fills them from w and ng.
.subckt gm_cell vdd vss inp inn outp outn cmi qfg vqb vbn

* INPUT PAIR
* Each side is a self-cascode: the lower device sets the current and the wider upper one
* holds its drain, which gives the pair four times the output resistance of one device.
* The upper device's W/L of 8 is a compromise, because its own VGS is all the drain
* headroom that it has at the signal peak (about 0.1 V at fast_hot).
xinpu outn inp ap vss sg13_lv_nmos w=8u l=1u
xinpl ap inp sp vss sg13_lv_nmos w=1.5u l=1.5u
xinnu outp inn an vss sg13_lv_nmos w=8u l=1u
xinnl an inn sn vss sg13_lv_nmos w=1.5u l=1.5u

* DEGENERATION
* Gm = 19.8 uS at tt (gm_cell bench). A longer resistor is more linear, but the loads'
* noise is referred to the input through Gm, and 50.8 um (15.6 uS) gave 248 uV.
xrdeg sp sn vss rppd w=0.5u l=25u

* TAILS
* 6 uA each, wide for a low saturation voltage, since vcm leaves them only 0.2 V
xtp sp vbn vss vss sg13_lv_nmos w=16u l=2u ng=2
xtn sn vbn vss vss sg13_lv_nmos w=16u l=2u ng=2

* SELF-CASCODE LOADS
* M1 sets the current from cmi. Its noise current reaches the output undivided, so it
* is as long as the headroom with slow MOS, fast passives, 85 C and 1.14 V allows.
* At 8 um wide the two loads needed 0.41 V there, where 0.37 V is left above the
* output, so M1 is 16 um wide for a lower saturation voltage.
xm1p xp cmi vdd vdd sg13_lv_pmos w=16u l=2.5u ng=2
xm1n xn cmi vdd vdd sg13_lv_pmos w=16u l=2.5u ng=2
* M2 is the QFG device. 2 um2 of gate each keeps the tunnelling drift under 0.1 mV/us.
* The short gate lowers its VSG and saturation voltage at that area.
xm2p outp qfg xp vdd sg13_lv_pmos w=11u l=0.18u
xm2n outn qfg xn vdd sg13_lv_pmos w=11u l=0.18u

* QFG NODE
* C_2 couples cmi to both M2 gates, C_T about 0.65 pF with the gates and the switch
xc2 cmi qfg cap_cmim w=20u l=20u
* cut-off pMOS, gate at vdd, biases the node from vqb between refreshes
xcut qfg vdd vqb vdd sg13_lv_pmos w=0.3u l=1u

.ends gm_cell
