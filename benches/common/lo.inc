* LO
* 4-phase 25% LO at 25 MHz through 100 Ohm. The logic raises the cell's data 32 ns after a lo_sync
* edge and the DAC latch passes it at the next CLK edge, so the cell switches 0.4 ns after a CLK edge,
* rising in the middle of the LO90 window and falling in the middle of the LO270 window.
vlo0 lo0_src 0 pulse(0 {vddd} 25.4n 100p 100p 9.8n 40n)
vlo90 lo90_src 0 pulse(0 {vddd} 35.4n 100p 100p 9.8n 40n)
vlo180 lo180_src 0 pulse(0 {vddd} 5.4n 100p 100p 9.8n 40n)
vlo270 lo270_src 0 pulse(0 {vddd} 15.4n 100p 100p 9.8n 40n)
rlo0 lo0_src LO0 100
rlo90 lo90_src LO90 100
rlo180 lo180_src LO180 100
rlo270 lo270_src LO270 100
