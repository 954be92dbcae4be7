* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
* 62.75 uA pushed into IREF from a bench source with 5 MOhm and 1 pF of its own
iref VDDA IREF 62.75u
rref VDDA IREF 5Meg
cref IREF 0 1p

* LOGIC RESET
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vddd})

* OUTPUT LOADS
* 50 Ohm per side to VDDA, with 2 pF of pad and trace
rload_p VDDA OUTP 50
rload_n VDDA OUTN 50
cpad_p OUTP 0 2p
cpad_n OUTN 0 2p
