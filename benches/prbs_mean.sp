* receiver channel in mean-cancellation mode, unipolar prbs7 at 5 gb/s from the data's own settled point
* tbit, tedge, ipk, imean and istart come from benches/prbs_mean.py
.include netlist/receiver.spice
.include benches/prbs7_photo.inc
* one period judged, which holds every bit and run length of prbs7
.param judged=127
.param tstop={(prbs_lead+judged+prbs_trail)*tbit}
.csparam judged={judged}
.csparam tbit={tbit}
vvcc VCC GND {vdd}

* photodiode, with istart added to the light at the operating point only, so that the loop starts
* where the data settles it rather than at the dc balance
cpd PDA VPD 0.25p
rpd PDA IN 20
istart VPD PDA pwl(0 {istart} {tedge} 0)
vsink MOUT IN 0

.include benches/idle_pins.inc
.include benches/mean_on.inc
.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR IN INR INR MOUT MINT MINT channel

* steps of at most 10 ps, which moved the eye by less than 1 mV against 5 ps
.options method=gear reltol=1e-4
.save v(xdut.l2p) v(xdut.l2n) v(doutp) v(doutn) v(vcc) i(vvcc) i(vsink)
.tran 2p {tstop} 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt v(xdut.l2p) v(xdut.l2n) v(doutp) v(doutn) v(vcc) i(vvcc) i(vsink)
echo "tbit $&tbit" > prbs_info.txt
echo "lead $&prbs_lead" >> prbs_info.txt
echo "bits $&judged" >> prbs_info.txt
.endc
.end
