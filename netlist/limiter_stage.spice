.subckt limiter_stage VT GND INP INN OUTP OUTN VBN selfheat=1
* loads, 400 ohm for about 12 dB and 0.4 V swing
xrp VT OUTN GND rppd w=2u l=2.81u
xrn VT OUTP GND rppd w=2u l=2.81u

* pair, nx=1 because a larger emitter loses more bandwidth than its lower re gains
xqp OUTN INP E GND npn13G2 Nx=1 selft={selfheat}
xqn OUTP INN E GND npn13G2 Nx=1 selft={selfheat}

* tail, 1 mA, width 0.68 of the unit scaling for the sink at about 1 V
xmt E VBN GND GND sg13_lv_nmos w=68u l=1u ng=4
.ends limiter_stage
