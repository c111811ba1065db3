.subckt output_buffer VT GND INP INN OUTP OUTN VBN selfheat=1
* loads, 94 ohm for 0.3 V swing, wide for the current density
xrp VT OUTN GND rppd w=8u l=2.62u
xrn VT OUTP GND rppd w=8u l=2.62u

* pair, nx=2 keeps the miller load on the second limiter small
xqp OUTN INP E GND npn13G2 Nx=2 selft={selfheat}
xqn OUTP INN E GND npn13G2 Nx=2 selft={selfheat}

* tail, 3.2 mA, width 0.71 of the unit scaling for the sink at about 0.9 V
xmt E VBN GND GND sg13_lv_nmos w=228u l=1u ng=12
.ends output_buffer
