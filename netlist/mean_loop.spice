.subckt mean_loop VCC GND L2P L2N OUTP OUTN MEAN IN INT GATE RSSI VBN VCAS

* mode
xmmp MEANB MEAN VCC VCC sg13_hv_pmos w=1u l=0.5u
xmmn MEANB MEAN GND GND sg13_hv_nmos w=0.5u l=0.5u

* bias, 5 uA branches from vbn with hv cascodes on vcas
xmb1 B1 VBN GND GND sg13_lv_nmos w=0.36u l=1u
xmb1c BP VCAS B1 GND sg13_hv_nmos w=1u l=1u
xmbp BP BP VCC VCC sg13_hv_pmos w=4u l=2u
xmb2 B2 VBN GND GND sg13_lv_nmos w=0.36u l=1u
xmb2c CP VCAS B2 GND sg13_hv_nmos w=1u l=1u
xmcp CP CP VCC VCC sg13_hv_pmos w=1u l=6u
xmb3 B3 VBN GND GND sg13_lv_nmos w=0.36u l=1u
xmb3c CR VCAS B3 GND sg13_hv_nmos w=1u l=1u
xmcr CR CR VCC VCC sg13_hv_pmos w=1u l=1.5u
xmcn CN BP VCC VCC sg13_hv_pmos w=4u l=2u
xmcnd CN CN GND GND sg13_hv_nmos w=1u l=10u

* inputs, isolated from the limiter outputs
xrip L2P GP GND rppd w=1u l=19u
xrin L2N GN GND rppd w=1u l=19u

* input pair, saturated by the limiter swing, so that the time spent high and low counts and the
* levels do not
xmip NA GP S GND sg13_hv_nmos w=24u l=1u
xmin NB GN S GND sg13_hv_nmos w=24u l=1u
* the tail stays on with MEAN low: a pair switched off leaves its nodes floating and the operating
* point of the whole channel fails to converge; the discharged integrator holds the sink off
xmt ST VBN GND GND sg13_lv_nmos w=5.68u l=1u
* hv cascode on vcas, because s sits near 1.3 v at fast_hot, above the lv device's rating
xmtc S VCAS ST GND sg13_hv_nmos w=20u l=1u

* keep-alive sinks, about 1 uA on each side: in a dc decision the pair steers its whole tail to one
* side, and without them the other side's mirrors carry no current and their gates float, which left
* fresh operating points of the channel unsolved. their difference cancels at int to the matching of
* the mirrors, and their own mismatch shifts the mean-mode threshold by about 0.02 uA
xmka KA VBN GND GND sg13_lv_nmos w=1u l=10u
xmkac NA VCAS KA GND sg13_hv_nmos w=1u l=1u
xmkb KB VBN GND GND sg13_lv_nmos w=1u l=10u
xmkbc NB VCAS KB GND sg13_hv_nmos w=1u l=1u

* mirrors, large because their imbalance over the full output current is a threshold error
xma1 A1 NA VCC VCC sg13_lv_pmos w=30u l=5u
xma2 NA CP A1 VCC sg13_hv_pmos w=40u l=1u
xmo1 O1 NA VCC VCC sg13_lv_pmos w=30u l=5u
xmo2 INT CP O1 VCC sg13_hv_pmos w=40u l=1u
xmb1d B1D NB VCC VCC sg13_lv_pmos w=30u l=5u
xmb2d NB CP B1D VCC sg13_hv_pmos w=40u l=1u
xmc1 C1 NB VCC VCC sg13_lv_pmos w=30u l=5u
xmc2 ND CP C1 VCC sg13_hv_pmos w=40u l=1u
xmd1 D1 ND GND GND sg13_hv_nmos w=160u l=10u
xmd2 ND CN D1 GND sg13_hv_nmos w=20u l=1u
xme1 E1 ND GND GND sg13_hv_nmos w=160u l=10u
xme2 INT CN E1 GND sg13_hv_nmos w=20u l=1u

* integrator, discharged while MEAN is low
xcint1 INT GND cap_cmim w=73.5u l=73.5u
xcint3 INT GND cap_cmim w=73.5u l=73.5u
xcint4 INT GND cap_cmim w=73.5u l=73.5u
xcint5 INT GND cap_cmim w=73.5u l=73.5u
xcint6 INT GND cap_cmim w=73.5u l=73.5u
xrffp OUTP FFP GND rppd w=1u l=16u
xcffp FFP INT cap_cmim w=55u l=55u
xrffn OUTN FFN GND rppd w=1u l=16u
xcffn FFN GND cap_cmim w=55u l=55u
xcint2 INT GND cap_cmim w=73.5u l=73.5u
* with MEAN low the transconductor's full output current, up to its 79 uA tail, flows here, and
* about 0.1 kohm keeps the sink gate within about 10 mV of ground, so that the sink stays off and the
* loop has no gain around the comparator's balance point
xmdis INT MEANB GND GND sg13_hv_nmos w=20u l=0.5u ng=2

* sink
xmsink IN GATE GND GND sg13_hv_nmos w=5u l=1u ng=2

* rssi copy, its drain held at the potential of in
xmcopy R0 GATE GND GND sg13_hv_nmos w=5u l=1u ng=2
xmcas R1 RG R0 GND sg13_hv_nmos w=10u l=0.5u
* keep-alive of about 1 uA through the copy while MEAN is low. the discharged integrator leaves the
* copy, its cascode and the rssi mirror without current, and their nodes then took a different
* value at every point of a dc sweep and stopped its continuation. it is off in mean mode, where it
* would read as rssi
xmkr KR VBN GND GND sg13_lv_nmos w=1u l=10u
xmkrs R0 MEANB KR GND sg13_hv_nmos w=1u l=1u

* cascode amplifier, pmos followers shift both inputs up to the nmos pair. the follower senses
* in itself, not inr, because a gate on inr left the channel's operating point unsolved at
* fast_cold; it adds a few fF to in
xmfr FR BP VCC VCC sg13_hv_pmos w=4u l=2u
xmfrs GND IN FR VCC sg13_hv_pmos w=4u l=1u
xmfd FD BP VCC VCC sg13_hv_pmos w=4u l=2u
xmfds GND R0 FD VCC sg13_hv_pmos w=4u l=1u
xmar AR FR AS GND sg13_hv_nmos w=4u l=1u
xmad RG FD AS GND sg13_hv_nmos w=4u l=1u
xmat AS VBN GND GND sg13_lv_nmos w=0.71u l=1u
xmlr AR AR VCC VCC sg13_hv_pmos w=4u l=2u
xmld RG AR VCC VCC sg13_hv_pmos w=4u l=2u
xccas RG GND cap_cmim w=10u l=10u

* rssi mirror, ten to one
xmr1 Q1 R1 VCC VCC sg13_hv_pmos w=320u l=2u ng=10
xmr2 R1 CR Q1 VCC sg13_hv_pmos w=320u l=1u ng=10
xmq1 Q2 R1 VCC VCC sg13_hv_pmos w=32u l=2u
xmq2 RSSI CR Q2 VCC sg13_hv_pmos w=32u l=1u
.ends mean_loop
