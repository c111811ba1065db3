* receiver channel, two prbs7 periods at +-250 uA and 5 gb/s, overload
.include netlist/receiver.spice

.param tbit=200p tedge=25p ipk=250u
vvcc VCC GND {vdd}

.include benches/prbs_run.inc
.end
