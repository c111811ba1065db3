acquisition of the mean-cancellation loop from dark to prbs7 at 500 uA peak to peak
.include netlist/receiver.spice
.param ipk=250u imean=250u ton=200n tstop=4u
.csparam tstop={tstop}
.csparam imean={imean}
.csparam ipk={ipk}
.include benches/acquisition_data.inc

* a tighter tolerance than the shared deck's, because at 1e-3 the run stopped at 1.59 us with
* timestep too small in an npn13g2 of the tia while the tia was driven into its clamp
.options reltol=1e-4
.end
