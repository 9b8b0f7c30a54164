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
* C1 = 1.35 pF differential, so 2C per side to vss, less the CMFB feed-forward 0.3 pF and about 0.1 pF of node parasitics.
* Two units a side, since the kit's Magic generator draws no MIM side over 30 um; 27.72 um
* keeps the 2.35 pF of one 39.3 um square within 0.1%, its larger perimeter included.
xcp1 outp vss cap_cmim w=27.72u l=27.72u
xcp2 outp vss cap_cmim w=27.72u l=27.72u
xcn1 outn vss cap_cmim w=27.72u l=27.72u
xcn2 outn vss cap_cmim w=27.72u l=27.72u

.ends integ_a2
