.subckt regulator VCC GND VTREF VT VS VBN

* error amplifier
xmtail TAIL VBN GND GND sg13_lv_nmos w=5u l=1u
xmin1 G VTREF TAIL GND sg13_hv_nmos w=10u l=1u
xmin2 D2 VS TAIL GND sg13_hv_nmos w=10u l=1u
xmld1 G D2 VCC VCC sg13_hv_pmos w=5u l=1u
xmld2 D2 D2 VCC VCC sg13_hv_pmos w=5u l=1u

* pass device, 17 mA at 0.95 V headroom
xmpass VT G VCC VCC sg13_hv_pmos w=800u l=0.45u ng=80

* output capacitor
xcout1 VT GND cap_cmim w=80u l=80u
xcout2 VT GND cap_cmim w=80u l=80u
.ends regulator
