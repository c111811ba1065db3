integrated input noise of the channel in mean-cancellation mode with 10 uA of dc light
.include netlist/receiver.spice

vcc VCC GND {vdd}

* photodiode, 0.25 pf with 20 ohm in series, and its dc light
cpd PDA VPD 0.25p
rpd PDA IN 20
ipd VPD PDA dc 0 ac 1
.include benches/mean_light.inc

.include benches/idle_pins.inc
.include benches/mean_on.inc
.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR IN INR INR MOUT MINT MINT channel

* the default sparse solver is kept because klu gives wrong .noise results
.control
op
let sink_ua = -i(vsink)*1e6
print sink_ua
noise v(xdut.x, xdut.xf) ipd dec 40 1e6 3.5e9
setplot noise2
let inoise_ua = inoise_total*1e6
let density_pa = inoise_total/sqrt(3.5e9 - 1e6)*1e12
print inoise_ua density_pa
.endc
.end
