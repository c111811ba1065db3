* receiver npn13g2 collector-emitter voltage over a short prbs7 run, dc overload sweeps in both modes,
* a start-up with light and a mean-mode acquisition and turn-off under light
.include netlist/receiver.spice

.param tbit=200p tedge=25p ipk=10u imean=0
.param soa_bits=40
.include benches/prbs7_photo.inc
.param tstop={(prbs_lead+soa_bits)*tbit}
.csparam vdd={vdd}

vvcc VCC GND {vdd}

* photodiode, with a dc light source beside the prbs one
cpd PDA VPD 0.25p
rpd PDA IN 20
ilight VPD PDA dc 0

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

* overload, dc light from -250 uA to +1 mA. each sweep starts from zero and both run before
* the transients, because a sweep that started at -250 uA, or after a transient, lost the
* operating point. 2 uA steps, because 5 uA steps lost it at fast_cold where the tia
* saturates near +360 uA
dc ilight 0 1m 2u
write soa_dc_pos.raw
dc ilight 0 -250u -5u
write soa_dc_neg.raw

* the same sweeps with MEAN high, the sink taking what it can of the light
alter vmeanpin dc = $&vdd
dc ilight 0 1m 2u
write soa_dc_mean_pos.raw
dc ilight 0 -250u -5u
write soa_dc_mean_neg.raw
alter vmeanpin dc = 0

run
write soa.raw

* start-up with 1 mA of dc light, vcc ramped from 0 in 1 us and the prbs source off
alter vvcc dc = 0
alter @vvcc[pwl] = [ 0 0 1e-6 $&vdd ]
alter @iphoto[pwl] = [ 0 0 1 0 ]
alter ilight dc = 1m
tran 10n 2u uic
write soa_startup.raw

* mean mode under 500 uA of light, more than the sink can take: the light ramps up in 1 us with
* MEAN low, MEAN rises at 2 us and falls at 7 us, so the run passes through an acquisition, the
* settled loop and the sink turning off
alter @vvcc[pwl] = [ 0 $&vdd 1 $&vdd ]
alter ilight dc = 0
alter @ilight[pwl] = [ 0 0 1e-6 500e-6 ]
alter vmeanpin dc = 0
alter @vmeanpin[pwl] = [ 0 0 2e-6 0 2.01e-6 $&vdd 7e-6 $&vdd 7.01e-6 0 ]
tran 10n 9u
write soa_mean.raw
.endc
.end
