supply rejection of the channel, x minus xf from vcc referred to the photocurrent

.include netlist/receiver.spice

vcc VCC GND dc {vdd} ac 0

* photodiode, 0.25 pf with 20 ohm in series
cpd PDA VPD 0.25p
rpd PDA IN 20
ipd VPD PDA dc 0 ac 0

.include benches/idle_pins.inc
.include benches/mean_off.inc

.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI receiver

.save v(xdut.xch.x) v(xdut.xch.xf) v(xdut.vt) v(vpd)

* the supply response is divided by the transimpedance at each frequency, which gives the
* photocurrent that would move the decision input as much as one volt of ripple does
.control
alter ipd ac = 1
ac dec 40 1e6 5e9
let zt = v(xdut.xch.x) - v(xdut.xch.xf)
alter ipd ac = 0
alter vcc ac = 1
ac dec 40 1e6 5e9
let ripple = v(xdut.xch.x) - v(xdut.xch.xf)
let rejection = mag(ripple)/mag(ac1.zt)
let vt_ratio = mag(v(xdut.vt))
let vpd_ratio = mag(v(vpd))
let rejection_ua = rejection*1e6
meas ac worst_ua_per_v max rejection_ua
meas ac worst_at_hz max_at rejection_ua
meas ac at_1ghz_ua_per_v find rejection_ua at=1e9
meas ac vt_at_1ghz find vt_ratio at=1e9
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection_ua vt_ratio vpd_ratio
.endc

.end
