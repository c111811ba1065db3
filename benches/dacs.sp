every code of the test and trim dacs, current into the tia inputs

* bias, regulator and both tias as in the channel, each dac feeding its tia through an ammeter
vcc VCC GND {vdd}
xbias VCC GND VT VCAS VTREF VBN IREFT IREFR bias
xreg VCC GND VTREF VT VT VBN regulator
xtia VT GND IN X F F VCAS VBN tia
xtiar VT GND INR XR FR FR VCAS VBN tia
xtdac VCC GND TOUT TEST D5 D4 D3 D2 D1 D0 IREFT current_dac
xrdac VCC GND ROUT VCC D5 D4 D3 D2 D1 D0 IREFR current_dac
vtest_in TOUT IN 0
vtrim_in ROUT INR 0

* photodiode, dark
cpd PDA VCC 0.25p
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
rd5 B5 D5 1k
rd4 B4 D4 1k
rd3 B3 D3 1k
rd2 B2 D2 1k
rd1 B1 D1 1k
rd0 B0 D0 1k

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
.endc

.end
