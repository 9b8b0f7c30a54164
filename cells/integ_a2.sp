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
* C1 = 1.35 pF differential, so 2C per side to vss, less the CMFB feed-forward 0.3 pF and about 0.1 pF of node parasitics
xcp outp vss cap_cmim w=39.3u l=39.3u
xcn outn vss cap_cmim w=39.3u l=39.3u

.ends integ_a2
