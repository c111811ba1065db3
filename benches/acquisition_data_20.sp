acquisition of the mean-cancellation loop from dark to prbs7 at 20 uA peak to peak
.include netlist/receiver.spice
* 20 us of light; a step of at most 50 ps, four a bit, with more where the edges need them
.param ipk=10u imean=10u ton=200n tstop=20.2u tmax=50p
.csparam tstop={tstop}
.csparam imean={imean}
.csparam ipk={ipk}
.include benches/acquisition_data.inc
.end
