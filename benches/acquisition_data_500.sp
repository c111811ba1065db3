acquisition of the mean-cancellation loop from dark to prbs7 at 500 uA peak to peak
.include netlist/receiver.spice
* 20 us of light at a step of at most 25 ps, eight a bit
.param ipk=250u imean=250u ton=50n tstop=20.05u tmax=25p
.csparam tstop={tstop}
.csparam imean={imean}
.csparam ipk={ipk}
.include benches/acquisition_data.inc

* until the sink has taken most of the mean, each one of 500 uA saturates Q1 and Q2 (X near
* 0.27 V), pulls VCAS down by about 0.4 V and swings VT by up to 0.3 V. at such a change Newton
* may fail to converge, and with the npn13G2 self-heating on, the retry with a shorter step never
* converges again: timestep too small within 4 to 17 ns of light at steps of 40 to 100 ps, at
* 2.68 us with 50 ps and a breakpoint at each rise, and at 2.43 us with 25 ps and a breakpoint at
* every edge, where this deck stands: Q1 fails at the 2.5 ps step after the breakpoint that starts
* the fall of a two-bit one, with the sparse solver as with KLU. self-heating off in every npn13G2
* (1.69 us), gmin of 1e-10 (1.08 us) and trapezoidal integration (1.00 us) stopped earlier in
* scratch runs
.include benches/acquisition_data_guard.inc
.end
