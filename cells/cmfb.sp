* cmfb: differential-difference amplifier for one integrator's output common mode
* Junction areas and perimeters: as, ad, ps and pd are left at 0 on every MOS, so the
* kit's sg13_lv subcircuit fills them from w and ng.
.subckt cmfb vdd vss outp outn vcm cmo vbn

* PAIRS
* outp and outn against vcm, so cmo follows their sum. The vcm devices feed the
* diode, and the output devices a dummy diode that holds their drains at the same
* voltage, because in weak inversion a drain at vdd shifted the balance by 55 mV.
xap cmd outp sa vss sg13_lv_nmos w=3u l=2u
xar cmo vcm sa vss sg13_lv_nmos w=3u l=2u
xbp cmd outn sb vss sg13_lv_nmos w=3u l=2u
xbr cmo vcm sb vss sg13_lv_nmos w=3u l=2u

* TAILS
* half a gm_cell tail each, 3 uA
xta sa vbn vss vss sg13_lv_nmos w=8u l=2u
xtb sb vbn vss vss sg13_lv_nmos w=8u l=2u

* DIODE
* half the width of a load M1 at half its current, so cmo is the loads' gate
* voltage when the output common mode equals vcm
xd cmo cmo vdd vdd sg13_lv_pmos w=8u l=2.5u
xdd cmd cmd vdd vdd sg13_lv_pmos w=8u l=2.5u

* FEED-FORWARD CAPACITORS
* 0.3 pF from each output to cmo put a zero near the cmo pole. Without them the
* integ_a2 loop, the fastest of the four, had 43.7 deg at fast_hot with the QFG gates
* tied. Each integrator's capacitors are 0.3 pF smaller per side to make up for them.
xcfp outp cmo cap_cmim w=13.9u l=13.9u
xcfn outn cmo cap_cmim w=13.9u l=13.9u

.ends cmfb
