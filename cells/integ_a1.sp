* integ_a1: first integrator of biquad A
.subckt integ_a1 vdd vss ap an bp bn outp outn cmo cmi vcm vqb vbn rst rstb

* TRANSCONDUCTORS
xga vdd vss ap an outp outn cmi qfga vqb vbn gm_cell
xgb vdd vss bp bn outp outn cmi qfgb vqb vbn gm_cell

* COMMON-MODE LOOP
xcmfb vdd vss outp outn vcm cmo vbn cmfb

* QFG RESET
xsa vdd vss qfga vqb rst rstb qfg_switch
xsb vdd vss qfgb vqb rst rstb qfg_switch

* INTEGRATING CAPACITORS
* C2 of biquad A: 15 units a side of biquad A's 21.98 um unit, so that C1/C2 is a
* count ratio (4/15). The node also holds the CMFB feed-forward 0.3 pF and its
* drawn wiring (0.31 pF a side, extraction).
xcp1 outp vss cap_cmim w=21.98u l=21.98u
xcp2 outp vss cap_cmim w=21.98u l=21.98u
xcp3 outp vss cap_cmim w=21.98u l=21.98u
xcp4 outp vss cap_cmim w=21.98u l=21.98u
xcp5 outp vss cap_cmim w=21.98u l=21.98u
xcp6 outp vss cap_cmim w=21.98u l=21.98u
xcp7 outp vss cap_cmim w=21.98u l=21.98u
xcp8 outp vss cap_cmim w=21.98u l=21.98u
xcp9 outp vss cap_cmim w=21.98u l=21.98u
xcp10 outp vss cap_cmim w=21.98u l=21.98u
xcp11 outp vss cap_cmim w=21.98u l=21.98u
xcp12 outp vss cap_cmim w=21.98u l=21.98u
xcp13 outp vss cap_cmim w=21.98u l=21.98u
xcp14 outp vss cap_cmim w=21.98u l=21.98u
xcp15 outp vss cap_cmim w=21.98u l=21.98u
xcn1 outn vss cap_cmim w=21.98u l=21.98u
xcn2 outn vss cap_cmim w=21.98u l=21.98u
xcn3 outn vss cap_cmim w=21.98u l=21.98u
xcn4 outn vss cap_cmim w=21.98u l=21.98u
xcn5 outn vss cap_cmim w=21.98u l=21.98u
xcn6 outn vss cap_cmim w=21.98u l=21.98u
xcn7 outn vss cap_cmim w=21.98u l=21.98u
xcn8 outn vss cap_cmim w=21.98u l=21.98u
xcn9 outn vss cap_cmim w=21.98u l=21.98u
xcn10 outn vss cap_cmim w=21.98u l=21.98u
xcn11 outn vss cap_cmim w=21.98u l=21.98u
xcn12 outn vss cap_cmim w=21.98u l=21.98u
xcn13 outn vss cap_cmim w=21.98u l=21.98u
xcn14 outn vss cap_cmim w=21.98u l=21.98u
xcn15 outn vss cap_cmim w=21.98u l=21.98u

.ends integ_a1
