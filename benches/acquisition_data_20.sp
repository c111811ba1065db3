acquisition of the mean-cancellation loop from dark to prbs7 at 20 uA peak to peak
.include netlist/receiver.spice
.param ipk=10u imean=10u ton=200n tstop=10u
.csparam tstop={tstop}
.csparam imean={imean}
.csparam ipk={ipk}
.include benches/acquisition_data.inc
.end
