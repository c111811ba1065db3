.subckt tia VT GND IN X F FB VCAS VBN

* input device q1, twelve instances at the personick current
xq1_1 C1 IN GND GND npn13G2 Nx=1
xq1_2 C1 IN GND GND npn13G2 Nx=1
xq1_3 C1 IN GND GND npn13G2 Nx=1
xq1_4 C1 IN GND GND npn13G2 Nx=1
xq1_5 C1 IN GND GND npn13G2 Nx=1
xq1_6 C1 IN GND GND npn13G2 Nx=1
xq1_7 C1 IN GND GND npn13G2 Nx=1
xq1_8 C1 IN GND GND npn13G2 Nx=1
xq1_9 C1 IN GND GND npn13G2 Nx=1
xq1_10 C1 IN GND GND npn13G2 Nx=1
xq1_11 C1 IN GND GND npn13G2 Nx=1
xq1_12 C1 IN GND GND npn13G2 Nx=1

* cascode q2
xq2_1 X VCAS C1 GND npn13G2 Nx=1
xq2_2 X VCAS C1 GND npn13G2 Nx=1
xq2_3 X VCAS C1 GND npn13G2 Nx=1
xq2_4 X VCAS C1 GND npn13G2 Nx=1
xq2_5 X VCAS C1 GND npn13G2 Nx=1
xq2_6 X VCAS C1 GND npn13G2 Nx=1
xq2_7 X VCAS C1 GND npn13G2 Nx=1
xq2_8 X VCAS C1 GND npn13G2 Nx=1

* collector load, 142 ohm, the ptat drop across it sets q1 at the personick current
xrc VT X GND rppd w=10u l=5.25u

* follower q3, its sink sized for 1.5 mA at the emitter voltage
xq3_1 VT X F GND npn13G2 Nx=1
xq3_2 VT X F GND npn13G2 Nx=1
xq3_3 VT X F GND npn13G2 Nx=1
xq3_4 VT X F GND npn13G2 Nx=1
xq3_5 VT X F GND npn13G2 Nx=1
xq3_6 VT X F GND npn13G2 Nx=1
xq3_7 VT X F GND npn13G2 Nx=1
xq3_8 VT X F GND npn13G2 Nx=1
xq3_9 VT X F GND npn13G2 Nx=1
xq3_10 VT X F GND npn13G2 Nx=1
xq3_11 VT X F GND npn13G2 Nx=1
xq3_12 VT X F GND npn13G2 Nx=1
xq3_13 VT X F GND npn13G2 Nx=1
xq3_14 VT X F GND npn13G2 Nx=1
xq3_15 VT X F GND npn13G2 Nx=1
xq3_16 VT X F GND npn13G2 Nx=1
xmsink F VBN GND GND sg13_lv_nmos w=130u l=1u ng=10

* feedback resistor, 1.4 kohm
xrf FB IN GND rppd w=2u l=10.6u
.ends tia
