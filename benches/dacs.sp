every code of the test and trim dacs, current into the tia inputs of the channel

.include netlist/receiver.spice

vcc VCC GND {vdd}

* each dac feeds its tia through an ammeter
vtest_in TOUT IN 0
vtrim_in ROUT INR 0

* photodiode, dark
cpd PDA VPD 0.25p
rpd PDA IN 20

* pins, one code source sets both dacs through 1 kohm
vtest TESTS GND {vdd}
rtest TESTS TEST 1k
vcode CODE GND 0
bd5 B5 GND v = {vdd}*(floor((v(CODE)+0.25)/32) - 2*floor((v(CODE)+0.25)/64))
bd4 B4 GND v = {vdd}*(floor((v(CODE)+0.25)/16) - 2*floor((v(CODE)+0.25)/32))
bd3 B3 GND v = {vdd}*(floor((v(CODE)+0.25)/8) - 2*floor((v(CODE)+0.25)/16))
bd2 B2 GND v = {vdd}*(floor((v(CODE)+0.25)/4) - 2*floor((v(CODE)+0.25)/8))
bd1 B1 GND v = {vdd}*(floor((v(CODE)+0.25)/2) - 2*floor((v(CODE)+0.25)/4))
bd0 B0 GND v = {vdd}*(floor((v(CODE)+0.25)/1) - 2*floor((v(CODE)+0.25)/2))
rtdac5 B5 TDAC5 1k
rtdac4 B4 TDAC4 1k
rtdac3 B3 TDAC3 1k
rtdac2 B2 TDAC2 1k
rtdac1 B1 TDAC1 1k
rtdac0 B0 TDAC0 1k
rtrim5 B5 TRIM5 1k
rtrim4 B4 TRIM4 1k
rtrim3 B3 TRIM3 1k
rtrim2 B2 TRIM2 1k
rtrim1 B1 TRIM1 1k
rtrim0 B0 TRIM0 1k

.include benches/mean_off.inc
.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR TOUT ROUT INR IN MINT MINT channel

.save i(vtest_in) i(vtrim_in) v(IN) v(INR)

.control
dc vcode 0 63 1
let test = i(vtest_in)*1e6
let trim = i(vtrim_in)*1e6
let test_steps = abs(test[1,63] - test[0,62])
let trim_steps = abs(trim[1,63] - trim[0,62])
let test_step_ua = vecmax(test_steps)
let trim_step_ua = vecmax(trim_steps)
let trim_up = trim[63] - trim[32]
let trim_down = trim[32] - trim[0]
let trim_range_ua = trim_up
if trim_down < trim_up
  let trim_range_ua = trim_down
end
let test_low = test[0]
let test_zero = test[32]
let test_high = test[63]
let trim_low = trim[0]
let trim_zero = trim[32]
let trim_high = trim[63]
let in_min = vecmin(v(IN))
let in_max = vecmax(v(IN))
let inr_zero = v(INR)[32]
print test_step_ua trim_step_ua trim_range_ua
echo "test dac at codes 0, 32, 63 (uA): $&test_low $&test_zero $&test_high"
echo "trim dac at codes 0, 32, 63 (uA): $&trim_low $&trim_zero $&trim_high"
echo "in from $&in_min to $&in_max V, inr at code 32 $&inr_zero V"
set wr_singlescale
set wr_vecnames
wrdata dac_transfer.txt test trim
.endc

.end
