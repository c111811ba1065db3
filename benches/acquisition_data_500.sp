acquisition of the mean-cancellation loop from dark to prbs7 at 500 uA peak to peak
.include netlist/receiver.spice
.param ipk=250u imean=250u ton=200n tstop=20.2u tmax=20p
.csparam tstop={tstop}
.csparam imean={imean}
.csparam ipk={ipk}
.include benches/acquisition_data.inc
.end
