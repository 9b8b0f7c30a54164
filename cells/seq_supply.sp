* seq_supply: switched supply and ready gate of the sequencer
* Junction areas and perimeters: as, ad, ps and pd are left at 0 on every MOS, so the
* kit's sg13_lv subcircuit fills them from w and ng.
.subckt seq_supply vdd vss en bias_ok vddseq seq_ready ready

* HEADER SWITCH
* Open in power-down, since the kit cells' leakage at fast_hot is several times the
* logic's power-down budget. Sized for a mean drop of a few mV at the sequencer's
* running current.
xsw vddseq gateb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* SOFT START
* The long pull-down closes the switch over some ns, so the decoupling capacitor is
* not charged in one step from the IP's vdd when en rises. The pull-up is fast, so
* the switch opens at once when en falls.
xgp gateb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgn gateb en vss vss sg13_lv_nmos w=0.3u l=8u

* LOCAL DECOUPLING
* carries the charge of each clock edge, which the switch is too slow to supply
xdec vddseq vss cap_cmim w=37u l=37u

* POWER-DOWN DISCHARGE
* Holds the switched supply at vss while the switch is open, so the sequencer powers
* up from a known state. Left to itself the node sat where fA of leakage put it, and
* the benches' power-down operating point did not converge with slow MOS at -40 C.
xpd vddseq gateb vss vss sg13_lv_nmos w=0.3u l=0.13u

* READY GATE
* On the always-on supply. bias_ok stays low for some 0.1 us after en rises, which
* covers the sequencer's own supply coming up from an unknown state.
xrdy ready seq_ready bias_ok en vdd vss sg13g2_and3_1

.ends seq_supply
