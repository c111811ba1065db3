* receiver channel, two prbs7 periods at +-10 uA and 5 gb/s
.include netlist/receiver.spice

.param tbit=200p tedge=25p ipk=10u imean=0 judged=254
vvcc VCC GND {vdd}

.include benches/mean_off.inc
.include benches/prbs_run.inc
.end
