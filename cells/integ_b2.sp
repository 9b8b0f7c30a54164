* integ_b2: damped integrator of biquad B, drives the IP outputs
.subckt integ_b2 vdd vss ap an bp bn outp outn cmo cmi vcm vqb vbn rst rstb

* TRANSCONDUCTORS
xga vdd vss ap an outp outn cmi qfga vqb vbn gm_cell
xgb vdd vss bp bn outp outn cmi qfgb vqb vbn gm_cell

* COMMON-MODE LOOP
xcmfb vdd vss outp outn vcm cmo vbn cmfb

* QFG RESET
xsa vdd vss qfga vqb rst rstb qfg_switch
xsb vdd vss qfgb vqb rst rstb qfg_switch

* INTEGRATING CAPACITORS
* C1 of biquad B: 10 units a side of biquad B's 21.77 um unit. The node also holds
* the 0.5 pF output load, the CMFB feed-forward 0.3 pF and its drawn wiring
* (0.21 pF a side, extraction).
xcp1 outp vss cap_cmim w=21.77u l=21.77u
xcp2 outp vss cap_cmim w=21.77u l=21.77u
xcp3 outp vss cap_cmim w=21.77u l=21.77u
xcp4 outp vss cap_cmim w=21.77u l=21.77u
xcp5 outp vss cap_cmim w=21.77u l=21.77u
xcp6 outp vss cap_cmim w=21.77u l=21.77u
xcp7 outp vss cap_cmim w=21.77u l=21.77u
xcp8 outp vss cap_cmim w=21.77u l=21.77u
xcp9 outp vss cap_cmim w=21.77u l=21.77u
xcp10 outp vss cap_cmim w=21.77u l=21.77u
xcn1 outn vss cap_cmim w=21.77u l=21.77u
xcn2 outn vss cap_cmim w=21.77u l=21.77u
xcn3 outn vss cap_cmim w=21.77u l=21.77u
xcn4 outn vss cap_cmim w=21.77u l=21.77u
xcn5 outn vss cap_cmim w=21.77u l=21.77u
xcn6 outn vss cap_cmim w=21.77u l=21.77u
xcn7 outn vss cap_cmim w=21.77u l=21.77u
xcn8 outn vss cap_cmim w=21.77u l=21.77u
xcn9 outn vss cap_cmim w=21.77u l=21.77u
xcn10 outn vss cap_cmim w=21.77u l=21.77u

.ends integ_b2
