loop gain of the mean-cancellation loop at 10 and 250 uA of dc light, double injection
* the loop is broken between the integrator and the sink gate with a series voltage probe and
* a shunt current probe (Middlebrook's double injection); an ac run at a dc light sees the
* comparator chain linear, which is the largest detector gain that any light gives
.include netlist/receiver.spice

vcc VCC GND {vdd}

* photodiode, dark but for its dc light
cpd PDA VPD 0.25p
rpd PDA IN 20
.include benches/mean_light.inc

* integrator cut, mint drives mgate
vmg MGATE MINT dc 0 ac 0
img GND MGATE dc 0 ac 0

.include benches/idle_pins.inc
.include benches/mean_on.inc
.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR IN INR INR MOUT MINT MGATE channel

.save v(MINT) v(MGATE) i(vmg) i(vsink)

* a shunt of 10 GOhm from every node keeps the integrator's dc gain finite, which the operating
* point search needs; it leaks about 0.2 nA from the integrator
.options rshunt=1e10

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage run, Ti from the current run
.control
op
let sink_low_ua = -i(vsink)*1e6
print sink_low_ua
alter vmg ac = 1
ac dec 20 1e3 10e9
let tv = -v(MINT)/v(MGATE)
alter vmg ac = 0
alter img ac = 1
ac dec 20 1e3 10e9
let ti = i(vmg)/(1 - i(vmg))
alter img ac = 0
let t_low = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag_low = mag(t_low)
let ph_low = 180/pi*cph(t_low)
meas ac f_low when mag_low=1 fall=1
meas ac ph_low_u find ph_low when mag_low=1 fall=1
let pm_low_deg = 180 + ph_low_u
let fu_low_mhz = f_low/1e6
print pm_low_deg fu_low_mhz
set pm_low = "$&pm_low_deg"

alter vlight dc = 250
op
let sink_high_ua = -i(vsink)*1e6
print sink_high_ua
alter vmg ac = 1
ac dec 20 1e3 10e9
let tv = -v(MINT)/v(MGATE)
alter vmg ac = 0
alter img ac = 1
ac dec 20 1e3 10e9
let ti = i(vmg)/(1 - i(vmg))
let t_high = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let mag_high = mag(t_high)
let ph_high = 180/pi*cph(t_high)
meas ac f_high when mag_high=1 fall=1
meas ac ph_high_u find ph_high when mag_high=1 fall=1
let pm_high_deg = 180 + ph_high_u
let fu_high_mhz = f_high/1e6

let pm_deg = $pm_low
if pm_high_deg < pm_deg
  let pm_deg = pm_high_deg
end
print pm_high_deg fu_high_mhz pm_deg
set wr_singlescale
set wr_vecnames
setplot ac2
wrdata loop_low.txt mag_low ph_low
setplot ac4
wrdata loop_high.txt mag_high ph_high
.endc
.end
