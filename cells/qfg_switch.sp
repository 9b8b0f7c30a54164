* qfg_switch: reset switch of one QFG node
* Junction areas and perimeters: as, ad, ps and pd are left at 0 on the switch, so the
* kit's sg13_lv subcircuit fills them from w and ng. The dummies carry the drawn ones.
.subckt qfg_switch vdd vss qfg vqb rst rstb

* TRANSMISSION GATE
* minimum size, since the channel charge lands on about 0.65 pF
xsn qfg rst vqb vss sg13_lv_nmos w=0.3u l=0.13u
xsp qfg rstb vqb vdd sg13_lv_pmos w=0.3u l=0.13u

* DUMMIES
* half-width devices shorted on the QFG side and driven in opposite phase, so they
* take back the charge that the switch releases
* A 0.15 um finger holds no contact, so each end is drawn 0.3 um wide and has twice
* the junction that the kit would fill from w. Both ends are on the QFG node, where
* their leakage adds to the drift, so the drawn figures are given.
xdn qfg rstb qfg vss sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
xdp qfg rst qfg vdd sg13_lv_pmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

.ends qfg_switch
