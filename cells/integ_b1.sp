* integ_b1: first integrator of biquad B
.subckt integ_b1 vdd vss ap an bp bn outp outn cmo cmi vcm vqb vbn rst rstb

* TRANSCONDUCTORS
xga vdd vss ap an outp outn cmi qfga vqb vbn gm_cell
xgb vdd vss bp bn outp outn cmi qfgb vqb vbn gm_cell

* COMMON-MODE LOOP
xcmfb vdd vss outp outn vcm cmo vbn cmfb

* QFG RESET
xsa vdd vss qfga vqb rst rstb qfg_switch
xsb vdd vss qfgb vqb rst rstb qfg_switch

* INTEGRATING CAPACITORS
* C2 of biquad B: 6 units a side of biquad B's 21.77 um unit, so that C1/C2 is a
* count ratio (10/6). The node also holds the CMFB feed-forward 0.3 pF and its
* drawn wiring (0.15 pF a side, extraction).
xcp1 outp vss cap_cmim w=21.77u l=21.77u
xcp2 outp vss cap_cmim w=21.77u l=21.77u
xcp3 outp vss cap_cmim w=21.77u l=21.77u
xcp4 outp vss cap_cmim w=21.77u l=21.77u
xcp5 outp vss cap_cmim w=21.77u l=21.77u
xcp6 outp vss cap_cmim w=21.77u l=21.77u
xcn1 outn vss cap_cmim w=21.77u l=21.77u
xcn2 outn vss cap_cmim w=21.77u l=21.77u
xcn3 outn vss cap_cmim w=21.77u l=21.77u
xcn4 outn vss cap_cmim w=21.77u l=21.77u
xcn5 outn vss cap_cmim w=21.77u l=21.77u
xcn6 outn vss cap_cmim w=21.77u l=21.77u

.ends integ_b1
