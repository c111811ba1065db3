* prbs7 transient of the channel, shared by the prbs testbenches, which set tbit, tedge, ipk,
* imean, the vvcc source and the MEAN pin
.include benches/prbs7_photo.inc
.param tstop={(prbs_lead+prbs_bits+prbs_trail)*tbit}
.csparam tbit={tbit}

* photodiode
cpd PDA VPD 0.25p
rpd PDA IN 20

* pins held static from the operating point, because a code step would need
* several lead-in bits for the reference filter to settle
.include benches/idle_pins.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI receiver

.include benches/cdr_load.inc

.options method=gear reltol=1e-4
.save v(xdut.xch.l2p) v(xdut.xch.l2n) v(doutp) v(doutn) v(vcc) i(vvcc)
.tran 2p {tstop} 0 5p

.control
run
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt v(xdut.xch.l2p) v(xdut.xch.l2n) v(doutp) v(doutn) v(vcc) i(vvcc)
echo "tbit $&tbit" > prbs_info.txt
echo "lead $&prbs_lead" >> prbs_info.txt
echo "bits $&prbs_bits" >> prbs_info.txt
.endc
