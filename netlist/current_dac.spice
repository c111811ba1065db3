.subckt current_dac VCC GND OUT EN D5 D4 D3 D2 D1 D0 IREF

* reference diode, 32 units of w=1u l=10u
xmref IREF IREF VCC VCC sg13_hv_pmos w=32u l=10u ng=32

* binary array, one finger a unit so the ratios hold over corners
xmb5 S5 IREF VCC VCC sg13_hv_pmos w=32u l=10u ng=32
xmb4 S4 IREF VCC VCC sg13_hv_pmos w=16u l=10u ng=16
xmb3 S3 IREF VCC VCC sg13_hv_pmos w=8u l=10u ng=8
xmb2 S2 IREF VCC VCC sg13_hv_pmos w=4u l=10u ng=4
xmb1 S1 IREF VCC VCC sg13_hv_pmos w=2u l=10u ng=2
xmb0 S0 IREF VCC VCC sg13_hv_pmos w=1u l=10u ng=1

* bit inverters
xmi5p D5B D5 VCC VCC sg13_hv_pmos w=1u l=0.5u
xmi5n D5B D5 GND GND sg13_hv_nmos w=0.5u l=0.5u
xmi4p D4B D4 VCC VCC sg13_hv_pmos w=1u l=0.5u
xmi4n D4B D4 GND GND sg13_hv_nmos w=0.5u l=0.5u
xmi3p D3B D3 VCC VCC sg13_hv_pmos w=1u l=0.5u
xmi3n D3B D3 GND GND sg13_hv_nmos w=0.5u l=0.5u
xmi2p D2B D2 VCC VCC sg13_hv_pmos w=1u l=0.5u
xmi2n D2B D2 GND GND sg13_hv_nmos w=0.5u l=0.5u
xmi1p D1B D1 VCC VCC sg13_hv_pmos w=1u l=0.5u
xmi1n D1B D1 GND GND sg13_hv_nmos w=0.5u l=0.5u
xmi0p D0B D0 VCC VCC sg13_hv_pmos w=1u l=0.5u
xmi0n D0B D0 GND GND sg13_hv_nmos w=0.5u l=0.5u

* steering, each bit into the sum node or to ground
xsw5 S5 D5 SUM GND sg13_hv_nmos w=1u l=0.5u
xsw4 S4 D4 SUM GND sg13_hv_nmos w=1u l=0.5u
xsw3 S3 D3 SUM GND sg13_hv_nmos w=1u l=0.5u
xsw2 S2 D2 SUM GND sg13_hv_nmos w=1u l=0.5u
xsw1 S1 D1 SUM GND sg13_hv_nmos w=1u l=0.5u
xsw0 S0 D0 SUM GND sg13_hv_nmos w=1u l=0.5u
xsd5 S5 D5B GND GND sg13_hv_nmos w=1u l=0.5u
xsd4 S4 D4B GND GND sg13_hv_nmos w=1u l=0.5u
xsd3 S3 D3B GND GND sg13_hv_nmos w=1u l=0.5u
xsd2 S2 D2B GND GND sg13_hv_nmos w=1u l=0.5u
xsd1 S1 D1B GND GND sg13_hv_nmos w=1u l=0.5u
xsd0 S0 D0B GND GND sg13_hv_nmos w=1u l=0.5u

* fixed sink of 32 units, mirrored once more through an nmos diode
xmcopy NDIODE IREF VCC VCC sg13_hv_pmos w=32u l=10u ng=32
xmnd NDIODE NDIODE GND GND sg13_hv_nmos w=8u l=10u ng=8
xmns SUM NDIODE GND GND sg13_hv_nmos w=8u l=10u ng=8

* enable, the only device on OUT; the sum node is parked at ground while disabled
xmiep ENB EN VCC VCC sg13_hv_pmos w=1u l=0.5u
xmien ENB EN GND GND sg13_hv_nmos w=0.5u l=0.5u
xsen SUM EN OUT GND sg13_hv_nmos w=1u l=0.5u
xspark SUM ENB GND GND sg13_hv_nmos w=1u l=0.5u
.ends current_dac
