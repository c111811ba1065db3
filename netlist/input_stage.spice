.subckt input_stage VT GND INP INN OUTP OUTN VBN
* loads, 200 ohm for about 15 dB
xrp VT OUTN GND rppd w=4u l=2.8u
xrn VT OUTP GND rppd w=4u l=2.8u

* input pair, 16 separate instances a side for the offset budget
* 0.1 mA each keeps the load on X near 0.13 pF
xqp0 OUTN INP E GND npn13G2 Nx=1
xqp1 OUTN INP E GND npn13G2 Nx=1
xqp2 OUTN INP E GND npn13G2 Nx=1
xqp3 OUTN INP E GND npn13G2 Nx=1
xqp4 OUTN INP E GND npn13G2 Nx=1
xqp5 OUTN INP E GND npn13G2 Nx=1
xqp6 OUTN INP E GND npn13G2 Nx=1
xqp7 OUTN INP E GND npn13G2 Nx=1
xqp8 OUTN INP E GND npn13G2 Nx=1
xqp9 OUTN INP E GND npn13G2 Nx=1
xqp10 OUTN INP E GND npn13G2 Nx=1
xqp11 OUTN INP E GND npn13G2 Nx=1
xqp12 OUTN INP E GND npn13G2 Nx=1
xqp13 OUTN INP E GND npn13G2 Nx=1
xqp14 OUTN INP E GND npn13G2 Nx=1
xqp15 OUTN INP E GND npn13G2 Nx=1
xqn0 OUTP INN E GND npn13G2 Nx=1
xqn1 OUTP INN E GND npn13G2 Nx=1
xqn2 OUTP INN E GND npn13G2 Nx=1
xqn3 OUTP INN E GND npn13G2 Nx=1
xqn4 OUTP INN E GND npn13G2 Nx=1
xqn5 OUTP INN E GND npn13G2 Nx=1
xqn6 OUTP INN E GND npn13G2 Nx=1
xqn7 OUTP INN E GND npn13G2 Nx=1
xqn8 OUTP INN E GND npn13G2 Nx=1
xqn9 OUTP INN E GND npn13G2 Nx=1
xqn10 OUTP INN E GND npn13G2 Nx=1
xqn11 OUTP INN E GND npn13G2 Nx=1
xqn12 OUTP INN E GND npn13G2 Nx=1
xqn13 OUTP INN E GND npn13G2 Nx=1
xqn14 OUTP INN E GND npn13G2 Nx=1
xqn15 OUTP INN E GND npn13G2 Nx=1

* tail, 1.6 mA
* the sink sits near 0.8 V, where a unit sink draws about 1.4 times its diode current,
* so the width is 0.71 of the unit scaling
xmt E VBN GND GND sg13_lv_nmos w=114u l=1u ng=6
.ends input_stage
