integrated input noise of the channel, x minus xf referred to the photocurrent

.include netlist/receiver.spice

vcc VCC GND {vdd}

* photodiode, 0.25 pf with 20 ohm in series
cpd PDA VCC 0.25p
rpd PDA IN 20
ipd VCC PDA dc 0 ac 1

* pins, test low and both dacs at code 32
rtest TEST GND 1k
vtd5 TD5 GND {vdd}
rtd5 TD5 TDAC5 1k
rtd4 TDAC4 GND 1k
rtd3 TDAC3 GND 1k
rtd2 TDAC2 GND 1k
rtd1 TDAC1 GND 1k
rtd0 TDAC0 GND 1k
vtr5 TR5 GND {vdd}
rtr5 TR5 TRIM5 1k
rtr4 TRIM4 GND 1k
rtr3 TRIM3 GND 1k
rtr2 TRIM2 GND 1k
rtr1 TRIM1 GND 1k
rtr0 TRIM0 GND 1k

* cdr input
cload DOUTP DOUTN 150f
cloadp DOUTP GND 20f
cloadn DOUTN GND 20f

xdut VCC GND IN DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 receiver


* the default sparse solver is kept because klu gives wrong .noise results
.control
noise v(xdut.xch.x, xdut.xch.xf) ipd dec 40 1e6 3.5e9
setplot noise2
let inoise_ua = inoise_total*1e6
let density_pa = inoise_total/sqrt(3.5e9 - 1e6)*1e12
print inoise_ua density_pa
.endc

.end
