* integ_a2: damped integrator of biquad A, the drawn one
.subckt integ_a2 vdd vss ap an bp bn outp outn cmo cmi vcm vqb vbn rst rstb

* TRANSCONDUCTORS
xga vdd vss ap an outp outn cmi qfga vqb vbn gm_cell
xgb vdd vss bp bn outp outn cmi qfgb vqb vbn gm_cell

* COMMON-MODE LOOP
xcmfb vdd vss outp outn vcm cmo vbn cmfb

* QFG RESET
xsa vdd vss qfga vqb rst rstb qfg_switch
xsb vdd vss qfgb vqb rst rstb qfg_switch

* INTEGRATING CAPACITORS
* C1 of biquad A: 4 units a side of biquad A's 21.98 um unit, under the 30 um side
* of the kit's Magic generator. The node also holds the CMFB feed-forward 0.3 pF
* and its drawn wiring (0.11 pF a side, extraction).
xcp1 outp vss cap_cmim w=21.98u l=21.98u
xcp2 outp vss cap_cmim w=21.98u l=21.98u
xcp3 outp vss cap_cmim w=21.98u l=21.98u
xcp4 outp vss cap_cmim w=21.98u l=21.98u
xcn1 outn vss cap_cmim w=21.98u l=21.98u
xcn2 outn vss cap_cmim w=21.98u l=21.98u
xcn3 outn vss cap_cmim w=21.98u l=21.98u
xcn4 outn vss cap_cmim w=21.98u l=21.98u

.ends integ_a2
