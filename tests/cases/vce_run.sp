* vce scan check
.include cells.spice
.subckt top VCC GND
xa VCC GND VCC OUT1 pair
rload VCC TAP 3k
xsingle TAP VCC GND GND npn13G2 Nx=1
.ends top
vvcc VCC GND pwl(0 0 1n {top_volts})
xdut VCC GND top
.tran 10p 1n
.control
run
set filetype=binary
write soa.raw
dc vvcc 0 4.5 0.75
write soa_dc_pos.raw
dc vvcc 0 3.0 0.75
write soa_dc_neg.raw
dc vvcc 0 5.25 0.75
write soa_dc_mean_pos.raw
dc vvcc 0 1.5 0.75
write soa_dc_mean_neg.raw
alter @vvcc[pwl] = [ 0 0 1e-9 2.7 ]
tran 10p 1n uic
write soa_startup.raw
alter @vvcc[pwl] = [ 0 0 1e-9 3.3 ]
tran 10p 1n uic
write soa_mean.raw
.endc
.end
