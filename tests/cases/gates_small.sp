.subckt toggle clk rst_n q q_hi vdd vss
xn2 n0 state_0 vdd vss sg13g2_inv_1
xn3 q state_0 q_hi vdd vss sg13g2_nand2_1
xstate_reg_0 state_0 state_reg_0_open1 clk n0 rst_n vdd vss sg13g2_dfrbp_1
xn4 q_hi vdd vss sg13g2_tiehi
.ends toggle
