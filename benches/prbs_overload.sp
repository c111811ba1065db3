* receiver channel, one prbs7 period at +-250 uA and 5 gb/s, overload
.include netlist/receiver.spice

* one period judged, which holds every bit and run length of prbs7
.param tbit=200p tedge=25p ipk=250u imean=0 judged=127
vvcc VCC GND {vdd}

.include benches/mean_off.inc
.include benches/prbs_run.inc
.end
