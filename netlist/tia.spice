.subckt tia VT GND IN X F FB VCAS VBN VFC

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
* the collectors sit on VFC, a decoupled rail below VT, so that overload current through rf
* cannot push q3 past the vce limit
xq3_1 VFC X F GND npn13G2 Nx=1
xq3_2 VFC X F GND npn13G2 Nx=1
xq3_3 VFC X F GND npn13G2 Nx=1
xq3_4 VFC X F GND npn13G2 Nx=1
xq3_5 VFC X F GND npn13G2 Nx=1
xq3_6 VFC X F GND npn13G2 Nx=1
xq3_7 VFC X F GND npn13G2 Nx=1
xq3_8 VFC X F GND npn13G2 Nx=1
xq3_9 VFC X F GND npn13G2 Nx=1
xq3_10 VFC X F GND npn13G2 Nx=1
xq3_11 VFC X F GND npn13G2 Nx=1
xq3_12 VFC X F GND npn13G2 Nx=1
xq3_13 VFC X F GND npn13G2 Nx=1
xq3_14 VFC X F GND npn13G2 Nx=1
xq3_15 VFC X F GND npn13G2 Nx=1
xq3_16 VFC X F GND npn13G2 Nx=1
xmsink F VBN GND GND sg13_lv_nmos w=130u l=1u ng=10

* feedback resistor, 1.4 kohm
xrf FB IN GND rppd w=2u l=10.6u
.ends tia
