* CLOCK
* 16 MHz with 1 ns edges through 50 Ohm
vclk clkp 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clkp clk 50
cclk clk 0 5f
