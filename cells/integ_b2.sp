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
* C1 = 3.27 pF differential, so 2C per side to vss, less the 0.5 pF output load, the CMFB feed-forward 0.3 pF and about 0.1 pF of node parasitics
xcp1 outp vss cap_cmim w=43.4u l=43.4u
xcp2 outp vss cap_cmim w=43.4u l=43.4u
xcn1 outn vss cap_cmim w=43.4u l=43.4u
xcn2 outn vss cap_cmim w=43.4u l=43.4u

.ends integ_b2
