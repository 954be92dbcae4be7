* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
* 62.75 uA pushed into IREF from a bench source with 5 MOhm and 1 pF of its own
iref VDDA IREF 62.75u
rref VDDA IREF 5Meg
cref IREF 0 1p

* CLOCKS
* DAC latches capture on CLK rising edges at multiples of 10 ns. The logic runs on LCLK, half a period
* later, so the latch inputs are settled before every DAC edge.
vclk clk_src 0 pulse(0 {vddd} 10n 100p 100p 4.9n 10n)
rclk clk_src CLK 100
vlclk lclk_src 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rlclk lclk_src lclk 100
clclk lclk 0 5f
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vddd})
rrst rst_src rst_n 1k
crst rst_n 0 5f

* OUTPUT LOADS
* 50 Ohm per side to VDDA, with 2 pF of pad and trace
rload_p VDDA OUTP 50
rload_n VDDA OUTN 50
cpad_p OUTP 0 2p
cpad_n OUTN 0 2p
