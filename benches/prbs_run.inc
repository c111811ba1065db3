* prbs7 transient of the channel, shared by the prbs testbenches, which set tbit, tedge, ipk,
* imean, the vvcc source, the MEAN pin and the number of judged bits
.include benches/prbs7_photo.inc
.param tstop={(prbs_lead+judged+prbs_trail)*tbit}
.csparam tbit={tbit}
.csparam judged={judged}

* photodiode
cpd PDA VPD 0.25p
rpd PDA IN 20

* pins held static from the operating point, because a code step would need
* several lead-in bits for the reference filter to settle
.include benches/idle_pins.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI receiver

.include benches/cdr_load.inc

* steps of at most 10 ps, which read the eye at tt 0.5 mV below a run at 2.5 ps
.options method=gear reltol=1e-4
.save v(xdut.xch.l2p) v(xdut.xch.l2n) v(doutp) v(doutn) v(vcc) i(vvcc)
.tran 2p {tstop} 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt v(xdut.xch.l2p) v(xdut.xch.l2n) v(doutp) v(doutn) v(vcc) i(vvcc)
echo "tbit $&tbit" > prbs_info.txt
echo "lead $&prbs_lead" >> prbs_info.txt
echo "bits $&judged" >> prbs_info.txt
.endc
