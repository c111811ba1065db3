* receiver channel at +-10 uA and 5 gb/s with 50 mvpp of vcc ripple
.include netlist/receiver.spice

* 1.1 ghz is above the reference filter corner, where the replica no longer cancels what
* reaches in, and slides across the bits rather than locking to them. one period is judged, which
* holds every bit and run length of prbs7
.param tbit=200p tedge=25p ipk=10u imean=0 judged=127
vvcc VCC GND sin({vdd} 25m 1.1g)

.include benches/mean_off.inc
.include benches/prbs_run.inc
.end
