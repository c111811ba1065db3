acquisition of the mean-cancellation loop from dark, dc light steps of 10 and 250 uA
.include netlist/receiver.spice

vcc VCC GND {vdd}

* photodiode, its light stepped from dark to the level over 100 ns from 100 ns on
.param level=10u
cpd PDA VPD 0.25p
rpd PDA IN 20
ipd VPD PDA pwl(0 0 100n 0 200n {level})
vsink MOUT IN 0

.include benches/idle_pins.inc
.include benches/mean_on.inc
.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR IN INR INR MOUT MINT MINT channel

.save i(vsink) v(MINT)

* 10 ns steps resolve a settling of microseconds; the shunt of 10 GOhm from every node lets the
* dark operating point, with the integrator at its lower limit, be found
.options method=gear reltol=1e-4 rshunt=1e10

* the acquisition time runs from the start of the step to the last time the sink current lies
* outside 0.5 uA or 2 % of the light, whichever is larger, so a loop that never settles reads
* the end of the run
.control
tran 10n 8u
let outside = abs(-i(vsink) - 10e-6) gt 0.5e-6
let last = vecmax(time*outside)
let acquisition_10_us = (last - 100e-9)/1e-6
let sink_10_ua = -i(vsink)[length(time) - 1]*1e6
print acquisition_10_us sink_10_ua
set acquisition_10 = "$&acquisition_10_us"

alterparam level=250u
reset
tran 10n 8u
let outside = abs(-i(vsink) - 250e-6) gt 5e-6
let last = vecmax(time*outside)
let acquisition_250_us = (last - 100e-9)/1e-6
let sink_250_ua = -i(vsink)[length(time) - 1]*1e6
print acquisition_250_us sink_250_ua

let acquisition_us = $acquisition_10
if acquisition_250_us > acquisition_us
  let acquisition_us = acquisition_250_us
end
print acquisition_us
set wr_singlescale
set wr_vecnames
wrdata acquisition_250.txt -i(vsink) v(mint)
.endc
.end
