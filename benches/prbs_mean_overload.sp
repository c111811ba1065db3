* receiver channel in mean-cancellation mode, unipolar prbs7 at 5 gb/s and 500 uA from the data's own settled point, with the vce scan
* tbit, tedge, ipk, imean and istart come from benches/prbs_mean.py
.include netlist/receiver.spice
.include benches/prbs7_photo.inc
* two periods judged, because the channel is still settling in the first: at tt the largest vce
* came 5 mV higher in the second period than in the first
.param judged=254
.param tstop={(prbs_lead+judged+prbs_trail)*tbit}
.csparam judged={judged}
.csparam tbit={tbit}
.csparam light0={imean+istart}
vvcc VCC GND {vdd}

* photodiode, with istart added to the light at the operating point only, so that the loop starts
* where the data settles it rather than at the dc balance
cpd PDA VPD 0.25p
rpd PDA IN 20
istart VPD PDA pwl(0 {istart} {tedge} 0)

* takes back the light beyond the sink current plus 5 uA, which keeps the tia out of overload
* while the operating point is searched; it follows the sink through a 1 us low pass, so the
* data does not reach it, and the run checks that it carries nothing afterwards
vsink MOUT IN 0
bsense SINKR GND v = max(-i(vsink), 0)*1e6
rsense SINKR SINKF 1k
csense SINKF GND 1n
bhelp PDA VPD i = max(0, {imean+istart} - v(SINKF)*1e-6 - 5u)

.include benches/idle_pins.inc
.include benches/mean_on.inc
.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR IN INR INR MOUT MINT MINT channel

* the testbench saves every npn13G2 collector and emitter for the vce scan, and steps of at
* most 5 ps are kept because 10 ps read the largest vce 4 mV low
.save v(xdut.l2p) v(xdut.l2n) v(doutp) v(doutn) v(vcc) i(vvcc) i(vsink) v(sinkf)
.options method=gear reltol=1e-4 interp
.tran 5p {tstop} 0 5p

.control
set filetype=binary
run
let helper_ua = vecmax(light0*1e6 - 5 - v(sinkf))
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt v(xdut.l2p) v(xdut.l2n) v(doutp) v(doutn) v(vcc) i(vvcc) i(vsink)
echo "tbit $&tbit" > prbs_info.txt
echo "lead $&prbs_lead" >> prbs_info.txt
echo "bits $&judged" >> prbs_info.txt
echo "helper $&helper_ua" > helper.txt
write overload.raw
.endc
.end
