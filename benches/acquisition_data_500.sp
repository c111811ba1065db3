acquisition of the mean-cancellation loop from dark to prbs7 at 500 uA peak to peak
.include netlist/receiver.spice
* 20 us of light at a step of at most 25 ps, eight a bit
.param ipk=250u imean=250u ton=50n tstop=20.05u tmax=25p
.csparam tstop={tstop}
.csparam imean={imean}
.csparam ipk={ipk}
.include benches/acquisition_data.inc

* until the sink has taken most of the mean, each one of 500 uA saturates Q1 and Q2 (X near
* 0.27 V), pulls VCAS down by about 0.4 V and swings VT by up to 0.3 V. a step across such a
* change left Newton unconverged, and the retry from its last iterate never converged again
* (timestep too small within a few ns at steps of 40 to 100 ps, and at 2.68 us at 50 ps with a
* breakpoint at each rise). a breakpoint at the start of every edge and the shorter step keep
* each change small
.include benches/acquisition_data_guard.inc
.end
