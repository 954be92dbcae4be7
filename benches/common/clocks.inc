* CLOCKS
* DAC latches capture on CLK rising edges at multiples of 10 ns. The logic runs on LCLK, half a period
* later, so the latch inputs are settled before every DAC edge.
vclk clk_src 0 pulse(0 {vddd} 10n 100p 100p 4.9n 10n)
rclk clk_src CLK 100
vlclk lclk 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)

* Cell 0's latch clock has the same edges, source impedance and load as CLK. A skew bench moves its
* edges later by clkt_skew, set after this file.
.param clkt_skew=0
vclkt clkt_src 0 pulse(0 {vddd} {10n + clkt_skew} 100p 100p 4.9n 10n)
rclkt clkt_src CLKT 100
