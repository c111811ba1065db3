* receiver npn13g2 collector-emitter voltage over a short prbs7 run and a dc overload sweep
.include netlist/receiver.spice

.param tbit=200p tedge=25p ipk=10u imean=0
.param soa_bits=40
.include benches/prbs7_photo.inc
.param tstop={(prbs_lead+soa_bits)*tbit}

vvcc VCC GND {vdd}

* photodiode
cpd PDA VPD 0.25p
rpd PDA IN 20

.include benches/idle_pins.inc
.include benches/mean_off.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI receiver

.include benches/cdr_load.inc

* every node is kept, because the vce scan reaches each npn13g2 in the hierarchy
.options method=gear reltol=1e-4
.tran 5p {tstop} 0 5p

.control
set filetype=binary

* overload, the photocurrent source held at dc values out to 250 uA each way; each sweep
* starts from zero and both run before the transient, because a sweep that started at
* -250 uA, or after the transient, lost the operating point
dc iphoto 0 250u 5u
write soa_dc_pos.raw
dc iphoto 0 -250u -5u
write soa_dc_neg.raw

run
write soa.raw
.endc
.end
