acquisition of the mean-cancellation loop from dark to prbs7 at 500 uA peak to peak
.include netlist/receiver.spice
* 20 us of light at a step of at most 25 ps, eight a bit
.param ipk=250u imean=250u ton=50n tstop=20.05u tmax=25p
.csparam tstop={tstop}
.csparam imean={imean}
.csparam ipk={ipk}
.include benches/acquisition_data.inc

* a breakpoint at every edge of the light, because steps of 40 to 100 ps that took a whole
* 500 uA rise in one stopped Newton within the first bits
.include benches/acquisition_data_guard.inc
.end
