acquisition of the mean-cancellation loop from dark to prbs7 at 500 uA peak to peak
.include netlist/receiver.spice
* 20 us of light; a step of at most 50 ps, four a bit, with more where the edges need them
.param ipk=250u imean=250u ton=50n tstop=20.05u tmax=50p
.csparam tstop={tstop}
.csparam imean={imean}
.csparam ipk={ipk}
.include benches/acquisition_data.inc

* until the loop has taken the mean, every rise of 500 uA saturates Q1. a step across a whole rise
* left Newton unconverged, and the retry from its last iterate never converged again (timestep
* too small within a few rises); a breakpoint at the start of each rise makes ngspice enter it
* with small steps
.include benches/acquisition_data_guard.inc
.end
