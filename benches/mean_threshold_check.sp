transient check of the mean-mode threshold, prbs7 at 20 uA peak to peak with the loop held
* the loop settles with the light delta above the data's mean, the integrator and the sink gate
* are then held there, and the integrator current averaged over two prbs7 periods of data shows
* which threshold offset the loop would settle at; the static calculation of the mean testbench
* predicts the same from dc sweeps
.include netlist/receiver.spice
.param tbit=200p tedge=25p ipk=10u imean=10u
.include benches/prbs7_photo.inc
.param tstop={(prbs_lead+prbs_bits+prbs_trail)*tbit}
.csparam tbit={tbit}
.csparam tstop={tstop}

vcc VCC GND {vdd}

* photodiode, data about imean from the generated source, and the offset for the settling
cpd PDA VPD 0.25p
rpd PDA IN 20
idelta VPD PDA dc 0
vsink MOUT IN 0

* the integrator joins the sink gate through rlink, or both are held at vhold
vhold HOLD GND dc 0
rlink MINT MGATE 1m
rgate MGATE HOLD 1e15
vint MINT MINTH 0
rint MINTH HOLD 1e15

.include benches/idle_pins.inc
.include benches/mean_on.inc
.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR IN INR INR MOUT MINT MGATE channel

.save i(vint) i(vsink) v(MINT)
.options method=gear reltol=1e-4
.control
let from = prbs_lead*tbit
let to = (prbs_lead + prbs_bits)*tbit
foreach delta 0 0.3e-6 0.6e-6
  alter idelta dc = $delta
  alter rlink = 1e-3
  alter rgate = 1e15
  alter rint = 1e15
  op
  let gate = v(mint)
  alter vhold dc = $&gate
  alter rlink = 1e15
  alter rgate = 1e-3
  alter rint = 1e-3
  alter idelta dc = 0
  tran 2p $&tstop 0 2p
  meas tran integrator_na avg i(vint) from=$&from to=$&to
  let integrator_na = integrator_na*1e9
  echo "delta $delta uA-scale integrator current $&integrator_na nA"
end
.endc
.end
