* qfg_switch: reset switch of one QFG node
* Junction areas and perimeters: as, ad, ps and pd are left at 0 on every MOS, so the
* kit's sg13_lv subcircuit fills them from w and ng.
.subckt qfg_switch vdd vss qfg vqb rst rstb

* TRANSMISSION GATE
* minimum size, since the channel charge lands on about 0.65 pF
xsn qfg rst vqb vss sg13_lv_nmos w=0.3u l=0.13u
xsp qfg rstb vqb vdd sg13_lv_pmos w=0.3u l=0.13u

* DUMMIES
* half-width devices shorted on the QFG side and driven in opposite phase, so they
* take back the charge that the switch releases
xdn qfg rstb qfg vss sg13_lv_nmos w=0.15u l=0.13u
xdp qfg rst qfg vdd sg13_lv_pmos w=0.15u l=0.13u

.ends qfg_switch
