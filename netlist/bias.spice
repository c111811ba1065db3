.subckt bias VCC GND VT VCAS VCASR VTREF VBN IREFT IREFR ICL ICLR

* ptat core, 25.6 uA from vt ln(8) over rcore
xmpa NA NB VCC VCC sg13_hv_pmos w=10u l=2u
xmpb NB NB VCC VCC sg13_hv_pmos w=10u l=2u
xmna NA NA SA GND sg13_hv_nmos w=10u l=2u
xmnb NB NA SB GND sg13_hv_nmos w=10u l=2u
* no self-heating in the core: qa rises 0.25 K at most (about 36 uA at 0.6 V, fast_hot) and each qb
* 0.03 K, while the thermal nodes of this loop, which has a zero-current state, stopped transients
* of the channel with a NaN at qa at the hot corners
xqa SA SA GND GND npn13G2 Nx=1 selft=0
xrcore SB RB GND rppd w=1u l=8.65u
xqb1 RB RB GND GND npn13G2 Nx=1 selft=0
xqb2 RB RB GND GND npn13G2 Nx=1 selft=0
xqb3 RB RB GND GND npn13G2 Nx=1 selft=0
xqb4 RB RB GND GND npn13G2 Nx=1 selft=0
xqb5 RB RB GND GND npn13G2 Nx=1 selft=0
xqb6 RB RB GND GND npn13G2 Nx=1 selft=0
xqb7 RB RB GND GND npn13G2 Nx=1 selft=0
xqb8 RB RB GND GND npn13G2 Nx=1 selft=0

* start-up, pulls the mirror gate low while the core is off
xmsu1 SU GND VCC VCC sg13_hv_pmos w=0.5u l=20u
xmsu2 SU NA GND GND sg13_hv_nmos w=2u l=1u
xmsu3 NB SU GND GND sg13_hv_nmos w=1u l=1u

* vbn, 102.4 uA into a diode sized for 10 uA per um
xmpvbn VBN NB VCC VCC sg13_hv_pmos w=40u l=2u ng=4
xmnvbn VBN VBN GND GND sg13_lv_nmos w=10.24u l=1u

* dac references, 3:5 from one diode
xmpref NREF NB VCC VCC sg13_hv_pmos w=10u l=2u
xmnref NREF NREF GND GND sg13_hv_nmos w=40u l=4u ng=20
xmnreft IREFT NREF GND GND sg13_hv_nmos w=6u l=4u ng=3
xmnrefr IREFR NREF GND GND sg13_hv_nmos w=10u l=4u ng=5

* follower clamp references, three times the diode, 77 uA ptat
* hv devices, because the clamp node reaches 1.35 v
xmncl ICL NREF GND GND sg13_hv_nmos w=120u l=4u ng=60
xmnclr ICLR NREF GND GND sg13_hv_nmos w=120u l=4u ng=60

* vcas, two vbe at 102.4 uA
* no self-heating in the cascode diodes: about 1 K of rise moves vcas by about 4 mV, which no figure
* sees through the cascodes, while their thermal nodes stopped a test-mode transient at fast_hot
xmpcas VCAS NB VCC VCC sg13_hv_pmos w=40u l=2u ng=4
xqcas1 VCAS VCAS CAS1 GND npn13G2 Nx=1 selft=0
xqcas2 CAS1 CAS1 GND GND npn13G2 Nx=1 selft=0
* keeps diode noise off the cascode bases
xccas VCAS GND cap_cmim w=40u l=40u

* vcasr, the replica's own copy, so that a signal tia driven into saturation by more
* photocurrent than rf can carry pulls down only its own cascode bases
xmpcasr VCASR NB VCC VCC sg13_hv_pmos w=40u l=2u ng=4
xqcasr1 VCASR VCASR CASR1 GND npn13G2 Nx=1 selft=0
xqcasr2 CASR1 CASR1 GND GND npn13G2 Nx=1 selft=0
xccasr VCASR GND cap_cmim w=40u l=40u

* vt reference, two vbe plus the ptat drop across rr (0.47 v at 27 c)
xmpvt VTREF NB VCC VCC sg13_hv_pmos w=20u l=2u ng=2
xrr VTREF XREF GND rppd w=1u l=43u
xqx1 XREF XREF XREF1 GND npn13G2 Nx=1
xqx2 XREF1 XREF1 GND GND npn13G2 Nx=1
.ends bias
