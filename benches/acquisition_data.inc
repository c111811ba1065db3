* acquisition of the mean-cancellation loop with prbs7 data from dark, shared by the data
* acquisition testbenches, which set ipk, imean, ton, tstop and tmax
* the operating point is dark with MEAN high, so the integrator is discharged and the sink off
* when the light arrives at ton
.param tbit=200p tedge=25p
.csparam tbit={tbit}
.csparam ton={ton}
.csparam tmax={tmax}

vcc VCC GND {vdd}

* photodiode, dark until ton, then unipolar prbs7 about imean. the pattern is a table of time
* folded into one period, which sets no breakpoint at each edge (its bit time and edge are the
* tbit and tedge above)
cpd PDA VPD 0.25p
rpd PDA IN 20
.include benches/acquisition_data_prbs7.inc
venvelope ENVELOPE GND pwl(0 0 {ton} 0 {ton+tedge} 1)
bphoto VPD PDA i = v(ENVELOPE)*({imean} + {ipk}*v(PRBS))
vsink MOUT IN 0

.include benches/idle_pins.inc
.include benches/mean_on.inc
.include benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR IN INR INR MOUT MINT MINT channel

* only the sink current, the integrator, the decision nodes and the tia's output, cascode bias and
* supply are kept
.save i(vsink) v(MINT) v(xdut.l2p) v(xdut.l2n) v(doutp) v(doutn) v(xdut.x) v(xdut.vcas) v(vt)
.options method=gear reltol=1e-3 rshunt=1e10 klu
.control
set wr_singlescale
set wr_vecnames
* every 1 us the run pauses and writes the sink current and the integrator so far, so that a run
* stopped before its end still shows how far the loop got
let mark = 1u
let every = 1u
stop when time > $&mark
tran $&tmax $&tstop 0 $&tmax
while mark < tstop
  let reached = time[length(time) - 1]
  if reached < mark
    echo "acquisition: the run stopped at $&reached s"
    break
  end
  wrdata acquisition_partial.txt i(vsink) v(MINT) v(xdut.x) v(xdut.vcas) v(vt)
  echo "acquisition: written to $&mark s"
  delete all
  let mark = mark + every
  if mark < tstop
    stop when time > $&mark
  end
  resume
end
wrdata acquisition_data.txt i(vsink) v(MINT) v(xdut.l2p) v(xdut.l2n) v(doutp) v(doutn) v(xdut.x) v(xdut.vcas) v(vt)
echo "tbit $&tbit" > acquisition_info.txt
echo "ton $&ton" >> acquisition_info.txt
echo "mean $&imean" >> acquisition_info.txt
echo "amplitude $&ipk" >> acquisition_info.txt
.endc
