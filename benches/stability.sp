loop gain of both tias and of the vt regulator, double injection

* the loops are broken with a series voltage probe and a shunt current probe at
* the same point (Middlebrook's double injection), which gives the true loop gain
* of a loop with loading and reverse transmission at the cut

.include netlist/receiver.spice

vcc VCC GND {vdd}

* regulator cut, vt drives vs
vreg VS VT dc 0 ac 0
ireg GND VS dc 0 ac 0

* signal tia cut, f drives fb
vsig FB F dc 0 ac 0
isig GND FB dc 0 ac 0

* replica tia cut
vrep FBR FR dc 0 ac 0
irep GND FBR dc 0 ac 0

* photodiode, dark
cpd PDA VPD 0.25p
rpd PDA IN 20

.include benches/idle_pins.inc
.include benches/mean_off.inc

.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VS F FB FR FBR IN INR INR IN MINT MINT channel

.save v(F) v(FB) v(FR) v(FBR) v(VT) v(VS) v(xdut.x) v(IN) i(vsig) i(vrep) i(vreg)

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage run, Ti from the current run
.control
let fstart = 1e5
let fstop = 100e9

* q1 bias for the personick calculation, the dc current in rf is q1's base current
op
let q1_base_ua = -i(vsig)*1e6
let tia_drop_v = v(VT) - v(xdut.x)
print q1_base_ua tia_drop_v

alter vsig ac = 1
ac dec 50 $&fstart $&fstop
let tv_sig = -v(F)/v(FB)

* input capacitance, from the current that the probe drives through rf into in
let y_in = -i(vsig)/v(IN)
let c_in = imag(y_in)/(2*pi*frequency)*1e12
meas ac c_t_pf find c_in at=100e6
alter vsig ac = 0
alter isig ac = 1
ac dec 50 $&fstart $&fstop
let ti_sig = i(vsig)/(1 - i(vsig))
alter isig ac = 0
let t_sig = (ac1.tv_sig*ti_sig - 1)/(ac1.tv_sig + ti_sig + 2)
let mag_sig = mag(t_sig)
let ph_sig = 180/pi*cph(t_sig)
meas ac tia_loop_gain find mag_sig at=1e6
meas ac f_sig when mag_sig=1 fall=1
meas ac ph_sig_u find ph_sig when mag_sig=1 fall=1
let pm = 180 + ph_sig_u
set pm_sig = "$&pm"
let fu = f_sig/1e9
set fu_sig = "$&fu"

alter vrep ac = 1
ac dec 50 $&fstart $&fstop
let tv_rep = -v(FR)/v(FBR)
alter vrep ac = 0
alter irep ac = 1
ac dec 50 $&fstart $&fstop
let ti_rep = i(vrep)/(1 - i(vrep))
alter irep ac = 0
let t_rep = (ac3.tv_rep*ti_rep - 1)/(ac3.tv_rep + ti_rep + 2)
let mag_rep = mag(t_rep)
let ph_rep = 180/pi*cph(t_rep)
meas ac tia_replica_loop_gain find mag_rep at=1e6
meas ac f_rep when mag_rep=1 fall=1
meas ac ph_rep_u find ph_rep when mag_rep=1 fall=1
let pm = 180 + ph_rep_u
set pm_rep = "$&pm"

alter vreg ac = 1
ac dec 50 $&fstart $&fstop
let tv_reg = -v(VT)/v(VS)
alter vreg ac = 0
alter ireg ac = 1
ac dec 50 $&fstart $&fstop
let ti_reg = i(vreg)/(1 - i(vreg))
let t_reg = (ac5.tv_reg*ti_reg - 1)/(ac5.tv_reg + ti_reg + 2)
let mag_reg = mag(t_reg)
let ph_reg = 180/pi*cph(t_reg)
meas ac regulator_loop_gain find mag_reg at=1e5
meas ac f_reg when mag_reg=1 fall=1
meas ac ph_reg_u find ph_reg when mag_reg=1 fall=1
let pm = 180 + ph_reg_u
set pm_reg = "$&pm"
let fu = f_reg/1e6
set fu_reg = "$&fu"

let tia_pm_deg = $pm_sig
if $pm_rep < $pm_sig
  let tia_pm_deg = $pm_rep
end
let regulator_pm_deg = $pm_reg
let tia_fu_ghz = $fu_sig
let regulator_fu_mhz = $fu_reg
print tia_pm_deg regulator_pm_deg tia_fu_ghz regulator_fu_mhz
.endc

.end
