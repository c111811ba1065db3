* receiver channel in mean-cancellation mode, unipolar prbs7 from 0 to 20 uA at 5 gb/s
.include netlist/receiver.spice
* the light starts at its mean, so that the operating point settles the loop there
.param tbit=200p tedge=25p ipk=10u imean=10u
vvcc VCC GND {vdd}
.include benches/mean_on.inc
.include benches/prbs_run.inc
.end
