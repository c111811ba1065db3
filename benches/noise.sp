integrated input noise of the channel, x minus xf referred to the photocurrent

.include netlist/receiver.spice

vcc VCC GND {vdd}

* photodiode, 0.25 pf with 20 ohm in series
cpd PDA VPD 0.25p
rpd PDA IN 20
ipd VPD PDA dc 0 ac 1

.include benches/idle_pins.inc
.include benches/mean_off.inc

.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI receiver


* the default sparse solver is kept because klu gives wrong .noise results
.control
noise v(xdut.xch.x, xdut.xch.xf) ipd dec 40 1e6 3.5e9
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let inoise_ua = inoise_total*1e6
let density_pa = inoise_total/sqrt(3.5e9 - 1e6)*1e12
print inoise_ua density_pa
.endc

.end
