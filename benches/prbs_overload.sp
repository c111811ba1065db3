* receiver channel, two prbs7 periods at +-250 uA and 5 gb/s, overload
.include netlist/receiver.spice

.param tbit=200p tedge=25p ipk=250u imean=0
vvcc VCC GND {vdd}

.include benches/mean_off.inc
.include benches/prbs_run.inc
.end
