* stand-in npn13G2, a resistor, so every Vce is known without the PDK
.subckt npn13G2 c b e bn Nx=1
rce c e 1k
rbe b e 1meg
.ends npn13G2

.subckt pair VT GND INP OUTP
xq1 VT INP MID GND npn13G2 Nx=1
xq2 MID INP
+ GND GND npn13G2 Nx=2
rmid MID GND 1k
.ends pair
