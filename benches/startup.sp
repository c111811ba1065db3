start-up of the channel from an all-zero state, vcc ramped in 1 us

.include netlist/receiver.spice

vcc VCC GND pwl(0 0 1u {vdd})

* photodiode, dark
cpd PDA VPD 0.25p
rpd PDA IN 20
ipd VPD PDA dc 0

* pins follow the supply, test and mean low and both dacs at code 32
rtest TEST GND 1k
vtd5 TD5 GND pwl(0 0 1u {vdd})
rtd5 TD5 TDAC5 1k
rtd4 TDAC4 GND 1k
rtd3 TDAC3 GND 1k
rtd2 TDAC2 GND 1k
rtd1 TDAC1 GND 1k
rtd0 TDAC0 GND 1k
vtr5 TR5 GND pwl(0 0 1u {vdd})
rtr5 TR5 TRIM5 1k
rtr4 TRIM4 GND 1k
rtr3 TRIM3 GND 1k
rtr2 TRIM2 GND 1k
rtr1 TRIM1 GND 1k
rtr0 TRIM0 GND 1k
rmean MEAN GND 1k
rrssi RSSI GND 60k

* cdr input
cload DOUTP DOUTN 150f
cloadp DOUTP GND 20f
cloadn DOUTN GND 20f

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI receiver

.save v(xdut.vt) v(xdut.xch.x)
.options method=gear reltol=1e-4

* final values are taken at the end of the run, 10 us after the 10 us limit
.control
tran 5n 20u uic
let vt = v(xdut.vt)
let drop = v(xdut.vt) - v(xdut.xch.x)
meas tran vt_final find vt at=20u
meas tran drop_final find drop at=20u
let vt_error = abs(vt/vt_final - 1)
let drop_error = abs(drop/drop_final - 1)
meas tran t_vt when vt_error=0.01 cross=last
meas tran t_drop when drop_error=0.01 cross=last
let settle_us = t_vt/1e-6
if t_drop > t_vt
  let settle_us = t_drop/1e-6
end
print settle_us
.endc

.end
