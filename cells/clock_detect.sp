* clock_detect: clock-activity detector and the sequencer's clock gating, on the always-on supply
* Junction areas and perimeters: as, ad, ps and pd are left at 0 on every MOS, so the
* kit's sg13_lv subcircuit fills them from w and ng.
.subckt clock_detect vdd vss en clk bias_ok seq_qfg_rst seq_bias_ok qfg_rst

* ENABLE
xenb enb en vdd vss sg13g2_inv_1

* CLOCK PHASE
* Held high while en is low, so the high timer stays discharged and the gate does not
* toggle with a clock that runs in power-down.
xclkb clkb clk en vdd vss sg13g2_nand2_1

* LOW TIMER
* Charges while clk stays low. Two 10 um pMOS in series, the longest that the kit's
* generator draws, give about 0.29 uA that moves by less than 30% over the corners,
* since mobility and threshold cancel at the cold corner. Their gates are on enb, so
* they carry nothing in power-down.
xsl1 low_mid enb vdd vdd sg13_lv_pmos w=0.15u l=10u
xsl2 low enb low_mid vdd sg13_lv_pmos w=0.15u l=10u
* 0.4 pF reaches the NOR's threshold (about 0.6 V) in about 0.8 us, far above the
* 32 ns that a running clock leaves it charging
xcl low vss cap_cmim w=16.3u l=16.3u
* Discharged in each clock high phase, straight from the pin. A small switch empties
* 0.4 pF in a few ns and adds well under 1 fF to the clock pin.
xdl low clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xrl low enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* HIGH TIMER
* As the low timer, discharged in each clock low phase and while en is low
xsh1 high_mid enb vdd vdd sg13_lv_pmos w=0.15u l=10u
xsh2 high enb high_mid vdd sg13_lv_pmos w=0.15u l=10u
xch high vss cap_cmim w=16.3u l=16.3u
xdh high clkb vss vss sg13_lv_nmos w=0.3u l=0.13u

* FLAG
* clk_ok is high in power-down and from enable on, so a running clock adds no delay
* to the wake
xok clk_ok low high vdd vss sg13g2_nor2_1
xstop stopped clk_ok vdd vss sg13g2_inv_1

* GATING
* A stopped clock holds the sequencer in reset through its bias_ok input and lowers
* ready with it. The QFG gates are tied here as well, without waiting for the
* sequencer's reset to reach its output.
xbias seq_bias_ok bias_ok clk_ok vdd vss sg13g2_and2_1
xrst qfg_rst seq_qfg_rst stopped vdd vss sg13g2_or2_1

.ends clock_detect
