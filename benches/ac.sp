transimpedance and bandwidth of the channel, x minus xf over the photocurrent

* every cell's schematic, so that a configuration which lists one drawn cell gets the rest
.include netlist/bias.spice
.include netlist/regulator.spice
.include netlist/tia.spice
.include netlist/input_stage.spice
.include netlist/limiter_stage.spice
.include netlist/output_buffer.spice
.include netlist/current_dac.spice
.include netlist/mean_loop.spice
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

.save v(xdut.xch.x) v(xdut.xch.xf) v(in) v(xdut.f) v(xdut.xch.xr) v(xdut.vt) v(xdut.xch.vcas) i(vcc)

.control
op
let in_v = v(in)
let f_v = v(xdut.f)
let x_v = v(xdut.xch.x)
let xr_v = v(xdut.xch.xr)
let xf_v = v(xdut.xch.xf)
let vt_v = v(xdut.vt)
let vcas_v = v(xdut.xch.vcas) i(vcc)
let supply_ma = -i(vcc)*1e3
print in_v f_v x_v xr_v xf_v vt_v vcas_v supply_ma

ac dec 100 1e6 30e9
let zt = db(v(xdut.xch.x) - v(xdut.xch.xf))
meas ac zt_dbohm find zt at=10e6
let ztcut = zt_dbohm - 3
meas ac bw when zt=ztcut fall=1
let bw_ghz = bw/1e9
print bw_ghz
set wr_singlescale
set wr_vecnames
wrdata ac_zt.txt zt
.endc

.end
