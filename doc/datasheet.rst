perlanephotoreceiver datasheet
==============================

perlanephotoreceiver is one 5 Gb/s NRZ optical receiver channel for IHP SG13G2. A common-emitter npn13G2 TIA turns the photocurrent into a voltage at node X. An identical replica TIA, low-pass filtered to XF, gives the reference, so the decision threshold sits at zero input current. A bipolar CML limiting comparator (input_stage and two limiter_stage cells) decides, and a CML output_buffer drives the CDR. Two 6-bit current DACs move the threshold: the trim DAC on the replica input cancels the offset, and the test DAC on the signal input lets a tester without light find the toggle point. Every bipolar circuit runs from the internal rail VT made by the regulator, and every bias current is PTAT from one core in bias. With MEAN high, mean_loop sinks the mean photocurrent at IN, so that unipolar light from an on-off transmitter is decided at the midpoint of its two levels, and a tenth of the sunk current leaves the RSSI pin as a measure of the received power.

The tia and input_stage cells are drawn, and every testbench of the receiver simulates them from their capacitance-extracted layouts. The other cells are schematics with estimated wire loads. A figure marked *extracted* comes from such a transistor run, and one marked *model* comes from the error-and-noise model, whose parameters are simulated from the same netlist at the same corner. Every figure names the run that made it.

Pins
----

=============  =========  ==========================================================================
Pin            Direction  Function
=============  =========  ==========================================================================
VCC            supply     3.0 to 3.6 V
GND            ground     substrate and return
IN             input      photodiode anode; photocurrent into IN is positive
VPD            output     photodiode cathode bias, VCC through an on-chip low-pass near 5 MHz
DOUTP, DOUTN   output     CML data into the CDR; DOUTP is high for positive photocurrent
TEST           input      high enables the test DAC onto IN
TDAC[5:0]      input      test DAC code, offset binary, 32 is zero current
TRIM[5:0]      input      trim DAC code, offset binary, 32 is zero current
MEAN           input      high selects mean cancellation for unipolar light, low the balanced mode
RSSI           output     current out of the pin, the sunk mean photocurrent over 10 (MEAN high), into a resistor to GND
=============  =========  ==========================================================================

Digital pins are 3.3 V CMOS levels referred to VCC and GND and must be driven. With TEST low the test DAC carries no current, and the one switch that touches IN adds less than 1 fF.

Operating conditions
--------------------

The photodiode connects between VPD (cathode) and IN (anode). With MEAN low the threshold sits at zero input current, so the photocurrent must be balanced about zero (the testbenches use PRBS7 between -10 and +10 uA with 25 ps edges). Light from an on-off transmitter is unipolar and needs MEAN high (see Mean-cancellation mode). The photodiode is modelled as 0.25 pF with 20 Ohm in series. The CDR input is 150 fF across DOUTP and DOUTN with 20 fF of wiring on each side.

=========  =======  ============  ===========================
Corner     Process  Supply (V)    Temperature (C)
=========  =======  ============  ===========================
tt         tt       3.3           27
slow_cold  ss, wcs  3.0           -40
slow_hot   ss, wcs  3.0           105
fast_cold  ff, bcs  3.6           -40
fast_hot   ff, bcs  3.6           105
=========  =======  ============  ===========================

Connecting the receiver
~~~~~~~~~~~~~~~~~~~~~~~

- The photodiode cathode goes to VPD and its anode to IN, and nothing else may load either pin. VPD is decoupled on chip and carries the mean photocurrent through 1 kOhm, so at the 250 uA overload it sits about 0.25 V below VCC.
- IN is the most sensitive node. Its total capacitance C_T is 0.380 pF at tt (model testbench, sign-off run of commit 3be5eae), of which the photodiode is 0.25 pF. The model, evaluated with that run's tt parameters and C_T raised, gives 0.6 % more integrated noise for each 10 fF of extra wiring on IN. The bandwidth falls as well: a second 0.25 pF on IN takes it from 4.89 to 3.19 GHz at tt (see the planted fault under Noise and bit error model).
- DOUTP and DOUTN drive the CDR directly. The testbenches load them with 150 fF across the pair and 20 fF of wiring on each side.
- In operation TEST is held low and TRIM holds the code that the production trim wrote (see Test mode and trim). TDAC may then take any value.
- MEAN is driven like the other digital pins. RSSI sources its current into a resistor to GND on the board, and it holds its ratio with up to 1.5 V across that resistor at 3.0 V. The testbenches use 60 kOhm, which is 1.5 V at 250 uA of mean photocurrent.
- The supply current is 16.5 mA at 3.3 V and 27 C, which is 54.3 mW (prbs testbench, sign-off run of commit 294bc89). The mean loop's transconductor stays biased with MEAN low.

Results
-------

The transistor figures come from the sign-off run ``signoff run signoff/receiver.toml`` in ``.ci/run`` on a clean clone of commit 294bc89. Every one of them is *extracted*: tia and input_stage run from their extracted layouts and the other cells, mean_loop among them, from the schematic. The model figures (marked *model*) come from the model testbench in the same run. The Vce rows run at 3.6 V and 105 C at each corner they name, and power is held at tt alone. The rows below the model rows are the project's own, beyond the specification.

=======================================  ==============  =========  ======  =========  ========  =========  ========
Figure                                   Limit           View       tt      slow_cold  slow_hot  fast_cold  fast_hot
=======================================  ==============  =========  ======  =========  ========  =========  ========
Transimpedance X - XF (dBOhm)            59 to 65        extracted  62.32   63.02      63.00     61.47      61.59
Bandwidth (GHz)                          at least 3.5    extracted  4.78    4.05       4.02      5.71       5.58
Input noise, 1 MHz to 3.5 GHz (uA rms)   at most 0.7     extracted  0.281   0.248      0.330     0.245      0.318
Noise density, average (pA/rtHz)         7.5 (stretch)   extracted  4.75    4.19       5.58      4.13       5.37
Comparator errors, 254 bits              0               extracted  0       0          0         0          0
Comparator vertical eye (mV)             at least 100    extracted  598     478        674       523        727
DOUTP/DOUTN errors, 254 bits             0               extracted  0       0          0         0          0
Power (mW)                               at most 75      extracted  54.3
Test-mode error (uA)                     at most 0.3     extracted  0.023   0.021      0.024     0.074      0.086
Test DAC largest step (uA)               at most 0.2     extracted  0.121   0.082      0.133     0.110      0.172
Trim DAC largest step (uA)               at most 0.4     extracted  0.201   0.136      0.221     0.182      0.286
Trim DAC range, smaller end (uA)         at least 4      extracted  6.23    4.22       6.84      5.66       8.87
Largest npn13G2 Vce, PRBS (V)            at most 1.5     extracted  1.181              1.179                1.181
TIA loop phase margin (deg)              at least 45     extracted  65.7    65.7       67.9      64.9       65.9
Regulator phase margin (deg)             at least 45     extracted  64.7    64.9       68.3      65.8       66.4
Start-up settling (us)                   at most 10      extracted  0.96    1.06       0.99      1.00       0.94
Model noise against .noise (%)           at most 15      model      0.42    2.06       0.26      0.94       0.07
Model sensitivity at BER 1e-12 (uA pp)   at most 20      model      4.93    4.42       5.62      4.40       5.47
Errors with VCC ripple, 127 bits         0               extracted  0       0          0         0          0
Errors at +-250 uA, 127 bits             0               extracted  0       0          0         0          0
Largest Vce, -250 uA to +1 mA DC (V)     at most 1.5     extracted  1.446              1.462                1.436
Largest Vce, start-up and MEAN (V)       at most 1.5     extracted  1.452              1.468                1.442
Mean mode errors, 0 to 20 uA (bits)      0               extracted  0       0          0         0          0
Mean mode eye, 0 to 20 uA (mV)           none            extracted  600     480        675       524        729
Mean mode errors, 0 to 5 uA (bits)       0               extracted  0       0          0         0          0
Mean mode eye, 0 to 5 uA (mV)            none            extracted  393     377        329       444        384
Mean mode errors, 0 to 500 uA (bits)     0               extracted  0       0          0         0          0
Mean mode Vce, 0 to 500 uA (V)           at most 1.5     extracted  1.380              1.419                1.379
Mean mode noise (uA rms)                 at most 0.7     extracted  0.289   0.256      0.338     0.253      0.326
Acquisition, 10 and 250 uA steps (us)    at most 5       extracted  1.55    2.53       1.85      1.32       1.01
Mean loop phase margin (deg)             at least 45     extracted  78.7    83.5       77.2      92.1       73.2
RSSI error, part of allowed error        at most 1       extracted  0.059   0.066      0.007     0.040      0.066
=======================================  ==============  =========  ======  =========  ========  =========  ========

Over the 30 fixed-seed mismatch samples at tt in the same run, the threshold before trim lies between -3.01 and +4.77 uA with a sigma of 2.17 uA, and after the production trim between -0.208 and +0.136 uA (limit within 0.5 uA). The test-mode prediction of each sample, made with that sample's own wafer-test LSB, lies within 0.001 to 0.094 uA of its true threshold (own limit 0.3 uA). On the same trimmed samples, with limiter and transconductor mismatch drawn, the mean-mode threshold lies between -0.309 and +0.218 uA of the mean photocurrent (limit within 0.5 uA), and the worst RSSI error is 0.976 of its allowance (sample 1), which leaves little margin. The stretch limit of 0.8 uA on the sigma before trim is missed. Each input_stage side and Q3 would need about 60 separate instances to reach it, which the budget for the load on X does not allow.

The ripple row applies 50 mVpp of VCC ripple at 1.1 GHz, and the eye at the comparator output stays within 0.8 mV of the eye without ripple at every corner. At +-250 uA the comparator eye is 479 to 749 mV over the corners (same run).

Mean-cancellation mode
----------------------

A photodiode lit by an on-off transmitter delivers no current for a zero and the full current for a one, so with the threshold at zero input current every zero would sit on the threshold. With MEAN high, mean_loop removes the mean photocurrent at IN, and the threshold sits at the midpoint of the two levels for any amplitude.

The loop senses L2P - L2N, the output of the second limiter_stage, so that every offset of the comparator chain lies inside it. A transconductor, driven through an rppd resistor from each limiter output and biased from VBN with its tail always on, charges a MIM integrating capacitor of about 49 pF (six 73.5 um squares) at node INT. INT drives the gate of an HV NMOS sink (w=5u l=1u in two fingers) from IN to GND, sized to carry 260 uA at IN's lowest voltage with its gate no higher than VCC - 0.5 V at 3.0 V. A small feedforward path from the output buffer to INT sets the loop's phase margin. Because L2 is limited, the loop balances the time that the decision spends high and low, and for balanced data with symmetric edges that is the midpoint of the two levels.

With MEAN low a switch holds INT at GND, so the sink carries no current and adds only its drain capacitance to IN, and RSSI carries no current.

Data the mode accepts
~~~~~~~~~~~~~~~~~~~~~

The mode needs DC-balanced data. It was simulated with PRBS7 only. Plain PRBS7 has runs of up to seven equal bits and one more one than zeros in each 127-bit period. Unipolar PRBS7 from 0 to 20 uA and from 0 to 500 uA is received with no error at DOUTP/DOUTN at every corner (Results). The threshold error of the mean-mode threshold row is computed for PRBS7 with one zero added to the period, which makes it balanced, and lies within 0.31 uA of the mean photocurrent on the 30 trimmed samples. For plain PRBS7 at 20 uA peak to peak the same calculation gives +0.039 to +0.539 uA over those samples (trim testbench) and +0.254 to +0.413 uA at the five corners without mismatch (mean testbench), both in the sign-off run of commit 294bc89, because its extra one moves the balance point. Line codes with bounded disparity, such as 8b/10b or scrambled data, suit the mode. Data with long idle runs at one level moves the threshold toward the idle level.

Acquisition and mode changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From dark, a DC light step of 10 uA or 250 uA is taken over by the sink to within 0.5 uA or 2 %, whichever is larger, in 0.93 to 2.35 us over the corners (acquisition row). With data, from dark with MEAN high and the light switched on to unipolar PRBS7 at 5 Gb/s from 0 to 20 uA with 25 ps edges, the sink current averaged over one PRBS7 period stays within 0.5 uA of its settled point from 1.20 us after the light arrives, at tt. The settled point is the sink current averaged over the whole PRBS7 periods of the run's last 4 us, 9.958 uA against a mean photocurrent of 10 uA, and the two halves of that window agree within 0.002 uA. Errors at DOUTP/DOUTN end 0.65 us after the light, and the vertical eye then holds at 525 mV (figure acquisition). At 500 uA peak to peak the record stops 2.38 us after the light with timestep too small, with the sink at 76 uA, and gives no settle time. Until the sink has taken most of the mean, every one saturates Q1 and Q2 (X falls to about 0.27 V), pulls VCAS down by about 0.4 V and swings VT between 1.81 and 2.25 V, and the transient fails to converge at one of those transitions with any step, tolerance or solver tried. Beyond about +310 uA the light leaves IN only through Q1's base, so a clamp at X or a stiffer VCAS would not help. The follower clamp's collectors on IN take that light out of IN and carried the run past its stop, but they also cost three DC operating points in sign-off, so the change is not in this release and the item stays open in signoff/pending (Design failures, section Acquisition record with data). Records: ``signoff sim records/receiver.toml acquisition_data_20 --corner tt`` on commit f17a872 (2 h 18 min on one core), ``acquisition_data_500`` on commit 77b59ce, and the figure from ``python3 doc/plots.py acquisition`` on commit ad5cfe5.

Raising MEAN starts an acquisition from a discharged integrator, and data is not valid until the loop has settled. Lowering MEAN discharges INT, and the TIA then takes the whole photocurrent, which the follower clamp keeps within the Vce limit (see Overload). Test mode and the production trim must run with MEAN low, because in mean mode the loop would sink the test DAC current. The trim code stays in force with MEAN high, where it keeps the sunk current close to the mean photocurrent and so sets the RSSI error at the low end. With no light the loop centres the threshold on the dark level, the sink carries almost nothing, and DOUTP/DOUTN toggle on noise, as in any receiver that removes the mean. RSSI then reads near zero and can serve as a loss-of-signal indication.

Photocurrent monitor
~~~~~~~~~~~~~~~~~~~~

A copy of the sink, with the same gate, carries the same current because an amplifier-driven cascode holds its drain at the potential of IN. The amplifier takes IN's potential through its own PMOS follower. The copy's current flows into a cascoded 10:1 HV PMOS mirror, which sources a tenth of it out of the RSSI pin. The RSSI error row allows 5 % + 0.1 uA of I_mean/10 from 5 to 250 uA of mean photocurrent after the production trim. At the five corners without mismatch the worst error is 0.007 to 0.066 of that allowance, and over the 30 trimmed samples at tt it is at most 0.976 (sign-off run of commit 294bc89). The mismatch of the copy, the mirror and the residual threshold set the error at the low end.

.. figure:: figures/rssi.png

   RSSI current against the mean photocurrent, and its error against a tenth of the photocurrent with the allowed error, at the five corners (``make rssi`` on the files of commit b0e2ecc, whose figures equal those of the sign-off run). At slow_cold the error alternates by up to about 0.07 uA from one 5 uA point to the next; the cause was not investigated.

Noise and bit error model
-------------------------

The model (perlane/model.py) refers every noise source of the TIA to the photocurrent and adds the replica and the comparator:

.. math::

   S_{Rf} &= 4kT/R_f \\
   S_{pd} &= 4kT R_{pd} (\omega C_{pd})^2 \\
   S_{rb} &= 4kT (r_b + r_e) \left|1/R_f + j\omega (C_T - C_{Q1})\right|^2 \\
   S_{ib} &= 2q I_B \\
   S_{ic} &= 2q I_C \left|1/R_f + g_{in} + j\omega C_T\right|^2 / g_m^2 \\
   S_{Rc} &= \frac{4kT}{R_c} \left|1/R_f + g_{in} + j\omega C_T\right|^2 \frac{(1 + g_m r_e)^2}{g_m^2} \\
   S_{rep} &= \frac{S_{Rf} + S_{rb} + S_{ib} + S_{ic} + S_{Rc}}{1 + (f/f_{ref})^2} \\
   S_{cmp} &= e_{cmp}^2 / Z_T^2

The TIA terms act at IN, so each is multiplied by \|1 + j omega R_pd C_pd\|^2 to refer it to the photocurrent behind the photodiode's series resistance. r_b + r_e sees only the capacitance outside Q1's base resistance, while the collector shot noise and Rc see all of C_T. The replica TIA's noise reaches XF below the reference filter corner, and the comparator's input noise voltage is divided by the transimpedance. The integral from 1 MHz to 3.5 GHz gives the input noise sigma. The bit error ratio at peak-to-peak photocurrent I is the Gaussian tail at both levels,

.. math::

   \mathrm{BER} = \tfrac14 \operatorname{erfc}\frac{\kappa I/2 - I_{os}}{\sqrt2\,\sigma} + \tfrac14 \operatorname{erfc}\frac{\kappa I/2 + I_{os}}{\sqrt2\,\sigma}

with the threshold offset I_os and the eye closure kappa. kappa is the vertical eye of XF - X for PRBS7 at 20 uA peak to peak, divided by 20 uA times the transimpedance. It is taken at the decision input and never at the limiter output, whose swing is limited. The model testbench computes that eye from the channel's own response at the 1016 harmonics of one PRBS7 period up to 40 GHz, with 25 ps edges, which is exact for a linear TIA (X moves 13 mV at 20 uA). The offset is the specification's bound on the threshold after trim, 0.5 uA, so the sensitivity holds for any die that meets the trim row.

The model testbench (benches/model.py, ``make model``) runs in one ngspice session at the corner with the corner's models and the extracted cells. It takes:

- I_B from the DC current in Rf, and R_f from the drop across it, with the loop cut between F and FB by a 0 V source;
- C_T and g_in from the admittance at IN seen through that cut (100 MHz and 1 MHz);
- I_C, g_m, r_b, r_e and C_Q1 from one npn13G2 biased at Q1's base voltage, times the number of Q1 instances that it counts in the simulated tia netlist (12);
- R_c from the drop from VT to X over I_C;
- Z_T and the eye from an ac run of XF - X, and f_ref from the replica input to XF;
- e_cmp from .noise of an input_stage alone at the channel's bias, averaged over the band.

It then runs .noise of the whole channel from the photocurrent to the first comparator stage (L0P - L0N) and prints the difference as noise_error_pct. That reference carries the comparator's first stage, which the noise row's X - XF does not, so it is 1.5 to 2.9 % above the noise row.

=====================  ========  =========  ========  =========  ========
Parameter              tt        slow_cold  slow_hot  fast_cold  fast_hot
=====================  ========  =========  ========  =========  ========
R_f (Ohm)              1405      1530       1563      1258       1285
R_c (Ohm)              143.1     155.8      158.4     128.8      130.8
I_C (mA)               3.301     2.211      3.597     2.972      4.753
I_B (uA)               4.24      2.62       12.97     1.08       5.30
g_m (mS)               113.0     101.4      95.9      133.4      123.3
r_b (Ohm)              7.46      8.49       8.36      6.57       6.42
r_e (Ohm)              2.38      3.02       3.02      1.74       1.74
C_T (pF)               0.380     0.382      0.400     0.365      0.378
C_Q1 (pF)              0.062     0.064      0.071     0.052      0.059
f_ref (MHz)            94.6      78.9       77.3      115.1      114.9
Z_T (dBOhm)            62.32     63.02      63.00     61.46      61.58
e_cmp (nV/rtHz)        1.08      1.00       1.37      0.84       1.17
kappa                  1.003     0.999      1.004     1.003      1.004
Model sigma (uA)       0.2833    0.2456     0.3327    0.2468     0.3230
.noise to L0 (uA)      0.2769    0.2441     0.3261    0.2409     0.3138
Sensitivity (uA pp)    4.92      4.41       5.59      4.41       5.46
=====================  ========  =========  ========  =========  ========

At tt the power divides among the sources as follows (model testbench, same run):

==============  ==========  ==========
Source          rms (uA)    Power (%)
==============  ==========  ==========
R_f             0.204       51.7
Photodiode      0.108       14.6
r_b + r_e       0.099       12.1
Collector shot  0.084       8.7
Base shot       0.069       5.9
Comparator      0.049       3.0
Replica         0.044       2.5
R_c             0.035       1.5
==============  ==========  ==========

kappa comes out a few parts in a thousand above one because the transimpedance peaks slightly before it falls, so the eye of X - XF is practically open at 5 Gb/s and the sensitivity is set by noise and offset. Without the offset the sensitivity would be 3.46 to 4.66 uA. ``make ber`` runs the model testbench at the five corners and draws the curves below.

.. figure:: figures/ber.png

   Bit error ratio against peak-to-peak photocurrent at the five corners, with the threshold 0.5 uA off zero (solid) and centred (dotted) (``make ber``, commit 3be5eae).

The planted circuit fault of the sign-off configuration (tests/faults/replica_dummy_on_in.patch) wires the replica's photodiode dummy to IN instead of INR, a one-letter slip. The signal input then carries two photodiode capacitances. On a copy of commit 3be5eae with the patch applied, the model's noise rises from 0.283 to 0.338 uA at tt and from 0.333 to 0.411 uA at slow_hot, and its sensitivity from 4.92 to 5.64 uA and from 5.59 to 7.02 uA, while it still agrees with .noise within 0.6 and 1.8 %. The bandwidth falls to 3.19 GHz at tt and 2.61 GHz at slow_hot, so the bandwidth row fails, which is how the sign-off run catches the fault (``signoff sim signoff/receiver.toml ac model --corner tt,slow_hot`` on the patched copy).

Supply rejection
----------------

VCC ripple reaches the decision input by two paths. Through the photodiode capacitance it drives 2 pi f C_pd v into IN, which the replica's dummy cancels only below the reference filter corner near 100 MHz. The cathode and the dummy therefore return to VPD, which is VCC through 1 kOhm of rppd and 29 pF of MIM (corner near 5 MHz), and above that corner the injected current levels off. Through the regulator, ripple on VT moves X by about 1/(1 + A) inside the TIA loop while XF does not follow above the filter corner.

``make psrr`` runs the psrr testbench of records/receiver.toml at the five corners and draws the plot. It divides the response of X - XF to VCC by the transimpedance at each frequency, which gives the photocurrent that would move the decision input as much as one volt of ripple. At commit 3be5eae the worst is 19.5 uA per V near 87 MHz at slow_hot (about 1 uA peak to peak for 50 mVpp), and at 1 GHz it is 5.3 to 8.4 uA per V over the corners. VT follows 4 to 6 % of the VCC ripple at 1 GHz.

.. figure:: figures/supply_rejection.png

   Input-referred supply rejection at the five corners (``make psrr``, commit 3be5eae).

Overload
--------

A positive photocurrent I leaves IN through Rf and lowers F by Rf I, so the follower's Vce grows by the same amount. The follower collectors of each TIA therefore sit on their own rail VFC, about 190 Ohm of rppd below VT, decoupled by 1.9 pF of MIM. The PTAT follower current drops 0.28 V there at 27 C (ac testbench operating point at tt, commit 3be5eae). The mean photocurrent flows through the VPD filter resistor, which at 250 uA drops about 0.25 V and leaves the photodiode more than 1.7 V of reverse bias at 3.0 V.

Unipolar light reaches the TIA whole with MEAN low, at start-up and during an acquisition. Beyond about +300 uA the TIA loop would open, X would fall until Q2 saturates, and Q3 would turn off while VFC rises toward VT, which took Q3 to 2.04 to 2.06 V at +1 mA before the clamp. A follower clamp from VFC to F keeps Q3 conducting. Its base sits below VFC by a drop of a PTAT current in 4.1 kOhm plus the current of 17 kOhm to GND, which cancels the clamp's own Vbe drift, and the replica TIA has its own cascode bias VCASR so that light on IN does not pull down the replica's cascode.

The soa testbench sweeps a DC photocurrent from 0 to +1 mA and from 0 to -250 uA with MEAN low and with MEAN high at 3.6 V and 105 C, and scans the Vce of every npn13G2 (1.460 V at worst, at slow_hot). It also scans a VCC ramp from 0 in 1 us with 1 mA of DC light, and a mean-mode acquisition followed by MEAN falling under 500 uA of DC light (1.467 V at worst, at slow_hot). The prbs_overload testbench sends PRBS7 at +-250 uA error-free at every corner, and the mean-mode overload testbench sends unipolar PRBS7 from 0 to 500 uA with MEAN high (all in the Results table). With the follower collectors on VT the balanced sweep to +250 uA reaches 1.63 V at fast_hot (scratch run).

Corner crossings
----------------

Each block's testbenches were also run once, outside CI, at the crossings of the specification's ranges that the five corners leave out. slow_cold already is the slow and cold crossing. The three corners below are defined in crossings/receiver.toml, and ``make crossings`` runs them. The figures below are from ``make crossings`` at commit 0250549, with tia and input_stage extracted (the cells, the layouts and these testbenches are unchanged since), and every row is met there. The supply ripple, overload and mismatch testbenches were not run at the crossings.

==================  ========================================================
Crossing            Definition
==================  ========================================================
fast_hot_low        ff, bcs, 3.0 V, 105 C
slow_fast_passives  ss transistors, bcs resistors and capacitors, 3.0 V, 105 C
fast_slow_passives  ff transistors, wcs resistors and capacitors, 3.6 V, -40 C
==================  ========================================================

=======================================  ==============  ============  ==================  ==================
Figure                                   Limit           fast_hot_low  slow_fast_passives  fast_slow_passives
=======================================  ==============  ============  ==================  ==================
Transimpedance X - XF (dBOhm)            59 to 65        61.57         61.23               63.20
Bandwidth (GHz)                          at least 3.5    5.57          4.67                5.08
Input noise (uA rms)                     at most 0.7     0.308         0.340               0.222
Comparator errors, 254 bits              0               0             0                   0
Comparator vertical eye (mV)             at least 100    769           686                 594
DOUTP/DOUTN errors, 254 bits             0               0             0                   0
Test-mode error (uA)                     at most 0.3     0.042         0.044               0.061
Test DAC largest step (uA)               at most 0.2     0.163         0.159               0.091
Trim DAC largest step (uA)               at most 0.4     0.271         0.264               0.151
Trim DAC range, smaller end (uA)         at least 4      8.39          8.18                4.67
TIA loop phase margin (deg)              at least 45     66.8          69.5                64.2
Regulator phase margin (deg)             at least 45     71.4          73.4                60.1
Start-up settling (us)                   at most 10      0.97          0.99                1.01
=======================================  ==============  ============  ==================  ==================

The TIA loop gain falls to 7.5 at slow_fast_passives, where beta is lowest (a Q1 base current of 15.6 uA), and the bandwidth there is still 4.67 GHz.

DC operating point
------------------

Node voltages at tt in the dark, both DACs at code 32, from the ac testbench of the sign-off run of commit 3be5eae:

======  =======
Node    V
======  =======
IN      0.823
F       0.828
X       1.616
XR      1.616
XF      1.615
VT      2.088
VCAS    1.574
======  =======

The supply current in the same run is 15.8 mA. X is the collector of the cascode Q2 at two Vbe above ground, and it drives input_stage directly. F, the follower emitter, drives nothing but Rf.

LV device voltages
------------------

The LV MOS devices are rated for 1.2 V. Each sits where VT or an HV cascode keeps its drain low, and the table gives the largest drain-source voltage of each group in the dark with MEAN low and high, from DC operating points of the testmode deck at tt and at fast_hot (3.6 V, 105 C) on the files of commit fe22690 (scratch runs). The Vce of every npn13G2 is a row of its own (Results).

=================================================  ==========  ===========
Device                                             tt (V)      fast_hot (V)
=================================================  ==========  ===========
limiter_stage tails                                1.11        1.15
output_buffer tail                                 1.06        1.09
input_stage tail                                   0.85        0.79
TIA follower sinks                                 0.83        0.76
regulator tail                                     1.02        1.05
mean_loop transconductor tail, below its cascode   0.58        0.49
mean_loop bias and keep-alive sinks                0.70        0.62
mean_loop RSSI copy keep-alive sink                0.83        0.78
mean_loop RSSI amplifier tail                      1.15        1.19
mean_loop LV PMOS mirrors, source-drain            0.63        0.97
VBN diode                                          0.46        0.47
=================================================  ==========  ===========

The RSSI copy's keep-alive sink, which conducts only with MEAN low, was added later, and its row comes from the same operating points on the files of commit cd18d6a (scratch runs). The transconductor's pair sits with its common source near 1.0 V, and its tail reaches it through an HV cascode on VCAS (mean_loop), as the cell's bias branches do.

Q1 collector current
--------------------

Q1 runs at the collector current that minimises the integrated input noise of a common-emitter front end for NRZ data:

.. math::

   I_{C,opt} = 2\pi \frac{kT}{q} C_T B \sqrt{\beta \frac{I_3}{I_2}}

with the Personick integrals I2 = 0.56 and I3 = 0.087 and B = 5 Gb/s. Equation (4) of *Multichannel Photoreceiver Arrays for Parallel Optical Interconnects* (in translation) prints the ratio as I2/I3. That form gives over 20 mA here, while the paper's own choice of 1 to 1.5 mA agrees with I3/I2, so I3/I2 is used.

Beta and C_T come from the stability testbench at tt in the sign-off run of commit 3be5eae, with tia and input_stage extracted. The DC current in Rf is Q1's base current alone, so the loop probe's operating-point current is the base current of the twelve Q1 instances. C_T is the capacitance at IN seen through Rf at 100 MHz, and it contains the photodiode, the wire load, the test DAC switch and Q1.

================================  ==========  ==============================
Quantity                          Value       Source
================================  ==========  ==============================
Q1 base current                   4.241 uA    stability, q1_base_ua
Drop across Rc                    0.4723 V    stability, tia_drop_v
Rc (rppd w=10u l=5.25u)           141.9 Ohm   kit model at res_typ
Q1 collector current              3.329 mA    drop over Rc
Beta                              785         collector over base current
C_T                               0.380 pF    stability, c_t_pf
================================  ==========  ==============================

With kT/q = 25.86 mV this gives 3.41 mA, 2.4 % above the simulated collector current. The extracted layout adds about 9 fF to C_T over the schematic's 0.371 pF. The current is set by the PTAT drop across Rc, so gm1 stays constant over temperature. The drop is 0.47 V at 27 C rather than the planned 0.34 V, because at this current the loop gain and bandwidth need Rc near 140 Ohm.

Layout
------

The tia and input_stage cells are drawn by one KLayout script each (layout/tia.py, layout/input_stage.py) from the PDK's PCells, with wires placed by coordinates. ``make layout`` writes the GDS to build/layout/, and ``make plots`` redraws the pictures below (doc/layout_plots.py). Each cell has a configuration of kind analog (signoff/tia.toml, signoff/input_stage.toml) that runs the PDK's KLayout DRC, Magic and netgen LVS, the capacitance extraction, and the channel's ac testbench with that cell extracted at all five corners. signoff/receiver.toml simulates every testbench with both cells extracted. The other cells are schematics with estimated wire loads, and the loads on X and XR now stand for the route between the drawn cells alone.

Sizes come from the layout check and wiring from the extraction of the sign-off runs of signoff/tia.toml and signoff/input_stage.toml at commit 29da210.

===========  =============  ==========  ============================  ==============================================
Cell         Size (um)      Area (um2)  Extracted wiring (fF)         Main nets (fF)
===========  =============  ==========  ============================  ==============================================
tia          75.8 x 32.1    2429        165.4, mostly the sink and    IN 10.7, X 30.1, FB 0.4
                                        C1 to GND
input_stage  105.3 x 52.7   5547        155.8                         INN 16.6, INP 16.6, OUTP 31.1, OUTN 31.2,
                                                                      OUTP to OUTN 3.8
===========  =============  ==========  ============================  ==============================================

In tia, Q1's twelve instances form two rows of six at a 5.8 um pitch. The lower row is mirrored, so all twelve bases face one channel between the rows. The IN strap runs along that channel on Metal2, 1.0 um wide and about 35 um long, with two Via1 onto every base, and its pin sits at the middle of the strap. The level above reaches IN from above, within 2.15 um of the strap's centre and between the two ground risers. Rf lies along the channel at its left end, and its far end is the pin FB, 0.5 um from the F pin. Each Q1 row has its own emitter strap on Metal3 and Metal4, fed at its centre by two 1.5 um Metal4 risers that drop to the GND pin at the bottom centre. The cascode row of eight and two mirrored follower rows of eight, which share one VFC plate, sit above. Node X is a Metal2 strap along the cascode collectors, doubled on Metal3 towards Rc at its right end, and one Metal4 riser takes it to the upper follower bases. The follower sink sits at the upper left and returns to the GND pin on its own Metal3 strap, so its current never flows in the Q1 emitter straps.

Every npn13G2 in tia shares its substrate ring with its neighbours, and every ring line carries Metal1 and a row of contacts. The ring line under the IN strap is contacted only where the rings across it meet it, every 5.8 um, to keep IN's capacitance down. In input_stage the outer ring line of each row carries Metal1 and a contact row, bridged on Metal2 where a collector stub or a dummy bar crosses it, and both rows have the same breaks so that both sides see the same load. The ring line in the base channel is not contacted, because the base stubs cross it. The largest distance from an emitter window to a substrate contact is 2.9 um in tia and 3.1 um in input_stage (edge to edge, from the GDS with contacts taken as Cont inside Activ and pSD, measured with a KLayout script outside the repository). The kit's latch-up rules pass whether or not a ring is contacted, so this distance is the figure that shows the ties.

In input_stage, the sixteen instances of each side and a dummy at each end form two rows of eighteen. The order is a checkerboard (ABAB in one row, BABA in the other), so both sides share a centroid in x and y, and the second row is mirrored so that both rows' bases face one channel that carries the INP and INN straps. The collector and base straps change places between the rows, so each side has the same stub lengths and crossings. The collector straps of each row are 0.5 um wide and 4.0 um apart, with the inner one 2.0 to 2.5 um from the row centre, which puts 3.8 fF between OUTP and OUTN where the first drawing had 8.2 fF over 1.4 um of spacing. A VT shield at the old pitch was tried and put 16 fF on each output to VT, more than it removed. The dummies have collector, base and emitter tied to VT, and LVS drops them as shorted devices. The tail NMOS is centred below the array and the two loads sit symmetrically above it.

.. figure:: figures/layout_tia.png

   tia as drawn, 75.8 um by 32.1 um (``make plots``, commit d4961e0, redrawn unchanged at commit d2a75f1).

.. figure:: figures/layout_input_stage.png

   input_stage as drawn, 105.3 um by 52.7 um (``make plots``, commit 8c1e268, redrawn unchanged at commit d2a75f1).

Current density
~~~~~~~~~~~~~~~

Straps, vias and contacts are sized for the currents at fast_hot against the SG13G2 Process Specification, section Maximum Current Densities (105 C, 11 years): 1 mA per um of Metal1, 2 mA per um of Metal2 to Metal5, 0.3 mA a contact and 0.4 mA a via. signoff does not check current density, so the tables below take the drawn widths and the fast_hot operating point of the schematic (tia: Rc 4.74 mA, follower 1.97 mA; input_stage: the 2.2 mA design tail current, fully switched where that is worse).

==========================================  =====  =====  =========  ====  ======
tia strap                                   Layer  Width  Current    mA    Limit
                                                   (um)   (mA)       /um   mA/um
==========================================  =====  =====  =========  ====  ======
Q1 emitter strap, one row, beside a riser   M3+M4  1.6    0.79       0.25  2
GND riser to the pin, each of two           M4     1.5    2.38       1.58  2
Sink return strap, left edge                M3     2.0    1.97       0.99  2
Sink return strap, along the bottom         M3     2.4    1.97       0.82  2
Sink ground bar                             M2+M3  1.2    1.97       0.82  2
Sink drain and source strips                M2     0.8    0.39       0.49  2
C1 strap below the lower row, at the riser  M2     1.44   2.38       1.65  2
C1 riser at the right end                   M2     1.6    2.38       1.48  2
C1 strap above the upper row, worst         M2     1.4    1.78       1.27  2
C1 feed into each Q2 emitter                M2     0.6    0.59       0.99  2
X strap, Metal2 alone                       M2     1.92   2.96       1.54  2
X strap, doubled, at Rc                     M2+M3  1.92   4.74       1.23  2
VT plate from Rc                            M3     10.0   4.74       0.47  2
F strap, one row                            M3     1.6    0.99       0.62  2
VFC plate                                   M2     4.64   1.97       0.42  2
==========================================  =====  =====  =========  ====  ======

Where two layers are stacked, the width is that of each, and the current density is taken over both. Each Q1 emitter has 9 Via2 (0.044 mA each) and each Q1 collector 4 Via1 (0.10 mA each). Each Q2 collector has 4 Via1 (0.15 mA each). Rc's contact bars are 9.86 um long at each end, about 29 contacts' worth, or 0.16 mA each, and 21 Via1 (and 21 Via2 at the VT end) carry its 4.74 mA at 0.23 mA a via. The risers reach the GND pin's Metal3 through 75 Via3 (0.06 mA each), each sink drain strip reaches the F straps through 10 Via2 (0.04 mA each), and the sink ground bar has 87 Via2.

====================================  =====  =====  =========  ====  ======
input_stage strap                     Layer  Width  Current    mA    Limit
                                             (um)   (mA)       /um   mA/um
====================================  =====  =====  =========  ====  ======
Collector strap, worst segment        M2     0.5    0.55       1.1   2
Collector riser to the load           M4     2.0    2.2        1.1   2
VT strap over the loads               M3     2.0    2.2        1.1   2
Emitter trunk below the second row    M4     1.5    2.2        1.47  2
Tail drain strip, inner               M2     0.8    0.73       0.92  2
Ground bus                            M2     2.0    2.2        1.1   2
====================================  =====  =====  =========  ====  ======

Each riser joins a row strap through 5 Via2 and 5 Via3 (0.22 mA a via), and each load head through 9 Via1 and 10 Via2 and Via3 (at most 0.24 mA a via).

Strap resistance
~~~~~~~~~~~~~~~~

The sign-off extraction is capacitance only. ``make strap-resistance`` runs the noise testbench with tia extracted with wire resistance (records/tia_rc.toml, parasitics "rc") beside the capacitance-only run of signoff/receiver.toml, at the five corners. Magic gives the npn13G2 terminals no resistance and puts all twelve Q1 bases and emitters on the pin's own node, so that run cannot see the strap under the Q1 bases and emitters, and it reads about 0.2 % below the capacitance-only figure because it moves IN's wiring capacitance onto Rf's terminal.

=========  ====================  ====================  ==========
Corner     Capacitance only      With wire resistance  Change
           (uA rms)              (uA rms)
=========  ====================  ====================  ==========
tt         0.2808                0.2803                -0.19 %
slow_cold  0.2483                0.2479                -0.15 %
slow_hot   0.3300                0.3294                -0.19 %
fast_cold  0.2446                0.2441                -0.19 %
fast_hot   0.3176                0.3169                -0.21 %
=========  ====================  ====================  ==========

The figures are the integrated input noise from 1 MHz to 3.5 GHz of ``make strap-resistance`` on the files of commit b0e2ecc.

The strap under the bases and emitters was estimated instead with a hand ladder of the drawn straps and vias added to the capacitance-only netlist (Magic's sheet and via resistances, typical at tt and the high set at slow_hot and fast_hot, no temperature scaling), in scratch ngspice runs outside the repository. It raises the integrated noise by 0.4 % at tt and 0.7 % at slow_hot and spreads the Q1 emitters by 0.40 mV at tt and 0.66 mV at fast_hot. The same ladder on the previous drawing, with IN on a 0.3 um Metal1 strap fed from one end and the sink's current in the emitter strap, gave 5.2 % and 6.0 % more noise and 4.6 mV and 7.2 mV of emitter spread.

Test mode and trim
------------------

The tester holds MEAN low, sets TEST high, holds TRIM at a known code, steps TDAC and reads the polarity of DOUTP - DOUTN, averaging repeated reads near the toggle point. The production trim and the die's wafer-test LSB below are taken at 27 C and a VCC of 3.3 V. The trim script turns the table of code against ones fraction into a threshold and a new trim code:

.. code-block:: text

   python3 -m perlane.trim TABLE.csv --trim-read 32 --temp 27 [--lsb 0.121 --lsb-temp 27]

The table is a CSV file with the header ``code,ones``. The script finds the 50 % point by interpolation, converts it to a threshold with the test DAC LSB, and prints ``threshold_ua`` and ``trim`` = TRIM_read - round(I_th / LSB_trim). Because both DACs mirror one reference in a 3:5 ratio, the trim code does not depend on the LSB.

The LSB follows the rppd sheet spread of about 10 %, which no on-chip reference removes. The tester therefore measures the test DAC full scale once at wafer test (TEST high, codes 0 and 63, current into IN at its operating voltage) and gives the script that LSB together with the temperature it was measured at. The LSB is PTAT, so the script scales it by the ratio of absolute temperatures at every read. Without a measured LSB the script uses the nominal 0.12 uA at 27 C scaled the same way, and says so. Its threshold_ua is then not held to the specification's 0.3 uA between the test-mode and the true threshold, which needs the wafer-test LSB; the trim code is the same either way.

===========  ===============================================================================================
Exit status  Meaning
===========  ===============================================================================================
0            ``threshold_ua`` and ``trim`` printed
3            no toggle in the test range; read again with ``second_read_trim`` (16 codes lower when every read is low, 16 higher when every read is high)
1            missing, garbled or non-monotonic table, or a trim code or second read outside 0 to 63
===========  ===============================================================================================

The testmode and trim testbenches call the same script. In simulation each read is noise-free, so the testbenches find the toggle point by successive approximation (codes 0 and 63, then bisection, about eight codes a read) instead of stepping all 64 codes, and hand the script the codes they read.

The trim testbench follows the production flow on each mismatch sample. It measures that die's test DAC full scale, makes the test-mode read with that LSB, compares the predicted threshold with the one found by sweeping the photocurrent, and then trims. It then raises MEAN on the trimmed die in the same ngspice session and gives the mean-mode threshold and RSSI rows their figures, so that each sample is trimmed once. The testmode testbench runs at every corner without mismatch and moves the threshold to about +3 and -3 uA with TRIM. Each test-mode read is a 300 ns transient that starts from TEST low, the test DAC parked at code 32 and TRIM at 32, and steps both codes 5 ns in and raises TEST 20 ns in, as a tester does. Each DC analysis starts from scratch on a reset circuit. One that fails, or whose VT moves more than 10 mV from the session's first solution, is run once more in a new ngspice process at a relative tolerance of 1e-3, and every command testbench prints how many analyses needed that fallback.

Trim over temperature
~~~~~~~~~~~~~~~~~~~~~

The trim code is written once at 27 C and 3.3 V. ``make trim-temperature`` (benches/trim_temperature.py, records/receiver.toml) runs the production trim of the trim testbench on each of the 30 mismatch samples at tt, and then sweeps the photocurrent for the true threshold with the same code in new ngspice sessions at 27, -40 and 105 C, all with VCC at 3.3 V. Each session draws the sample's mismatch from the same seed, and the testbench fails a sample whose second 27 C session does not repeat the first one's threshold within 0.01 uA (the largest difference was 0.0015 uA).

===========  ===================  =======================  ====================
Temperature  Threshold range      Worst                    Outside +-0.5 uA
===========  ===================  =======================  ====================
27 C         -0.142 to +0.114 uA  -0.142 uA (sample 1)     0 of 30
-40 C        -0.176 to +0.212 uA  +0.212 uA (sample 13)    0 of 30
105 C        -0.227 to +0.280 uA  +0.280 uA (sample 21)    0 of 30
===========  ===================  =======================  ====================

Against 27 C each sample's threshold moves by -0.169 to +0.156 uA at -40 C and by -0.246 to +0.268 uA at 105 C, so a die trimmed at 27 C and 3.3 V stays within the specification's 0.5 uA from -40 to 105 C at 3.3 V. The record does not sweep the supply, and the trimmed threshold moves with it: a trim made at 3.6 V was reported to leave a die outside 0.5 uA at 105 C and 3.0 V, a case that no run of this project repeats. The figures are from ``signoff sim records/receiver.toml trim_temperature --corner tt --samples 30 -j 3`` (the command of ``make trim-temperature``) on the files of commit f124e03, which took 11 minutes. All 30 samples solved. Three needed the third attempt of the session (one operating point in the 27 C test-mode read of sample 4, and the fine sweep at -40 C of samples 19 and 25, where the first two attempts flipped VT between two values from point to point), and samples 4, 26 and 27 needed the second read.

DAC references
--------------

LSB and full scale at tt come from the dacs testbench of the sign-off run of commit 3be5eae.

==========  ==============  ====================  =================================
DAC         LSB at 27 C     Full scale at 27 C    Reference from bias
==========  ==============  ====================  =================================
test        0.12 uA         -3.84 to +3.72 uA     IREFT, 3.84 uA
trim        0.20 uA         -6.4 to +6.2 uA       IREFR, 6.4 uA
==========  ==============  ====================  =================================

Both references are PTAT. The input-referred offset comes mostly from Vbe mismatch, which is PTAT, divided by a transimpedance that does not move with temperature, so a PTAT trim current keeps the trimmed threshold over temperature.

The dacs testbench steps one code source through all 64 codes of both DACs at once, with TEST high, and measures the current into each TIA input through an ammeter. At tt every step of the test DAC is 0.1201 uA and every step of the trim DAC 0.1999 uA, each within 0.02 %, so both transfers are monotonic without mismatch.

.. figure:: figures/dac_transfer_tt.png

   Current of the test DAC into IN and of the trim DAC into INR against code at tt (``make plots``, commit 3be5eae).

Plots
-----

The plots are made by ``make plots`` (doc/plots.py and doc/layout_plots.py) from the tt runs of the ac, noise, prbs, dacs and model testbenches and from the drawn cells. The ones below were made at commit 3be5eae, with tia and input_stage extracted.

.. figure:: figures/transimpedance_tt.png

   Transimpedance from photocurrent to X - XF at tt (``signoff sim signoff/receiver.toml ac --corner tt``).

.. figure:: figures/noise_density_tt.png

   Input-referred noise density at tt from .noise at X - XF (``signoff sim signoff/receiver.toml noise --corner tt``), and the model's density, which also carries the comparator's first stage (``signoff sim signoff/receiver.toml model --corner tt``). Below the reference filter corner near 100 MHz the replica TIA's noise adds to the signal TIA's, and there the model lies about 6 % below .noise. The model has no term for the bias cells, the regulator or the trim DAC on the replica input.

.. figure:: figures/eye_tt.png

   Eye diagrams over two PRBS7 periods at +-10 uA at tt (``signoff sim signoff/receiver.toml prbs --corner tt``).

Known limits
------------

- The offset sigma before trim is 2.17 uA over the 30 mismatch samples at tt (sign-off run of commit 294bc89), against the stretch limit of 0.8 uA. The trim takes it out (the threshold after trim stays within 0.28 uA from -40 to 105 C at 3.3 V), but the trim range at tt, 6.2 uA at its smaller end, is only about 3 sigma of that spread, so a die further out cannot be trimmed to zero. The spread was simulated at tt alone.
- The worst supply rejection is 19.5 uA per V near 87 MHz at slow_hot (``make psrr``, commit 3be5eae), close to the reference filter corner, which is about 1 uA peak to peak for 50 mVpp of ripple there. Only the 1.1 GHz case is a row.
- The largest Vce over the DC sweeps to +1 mA is 1.462 V at slow_hot, and 1.468 V through start-up and MEAN falling under light, 0.03 to 0.04 V below the limit (sign-off run of commit 294bc89).
- In mean mode, plain PRBS7 puts the threshold up to 0.553 uA above the mean photocurrent on one of the 30 trimmed samples, because of its disparity of one bit a period. Balanced data stays within 0.23 uA.
- mean_loop, limiter_stage, output_buffer and current_dac are schematics with estimated wire loads. They are not drawn yet.
- The testbenches that decide at DC run the limiter_stage and output_buffer pairs without self-heating, because near balance the buffer pair's electrothermal gain drove ngspice's operating point from scratch into a NaN. Both devices of a pair carry the same current at the decision point, so the threshold is unchanged. Every transient keeps self-heating (see Design failures, section Operating points from scratch).
- The mean-mode threshold and the start of the mean-mode PRBS testbenches come from a static calculation that takes the loop to balance the time L2 spends high and low. Loop-held transients at tt with plain PRBS7 at 20 uA pp settle near the midpoint instead, about 0.4 uA from the calculation, because the transconductor balances the mean of L2 (see Design failures, section Mean-mode PRBS testbenches from the settled point). The loop model that must settle this is not built yet.
- The model's comparator term is the input_stage alone. The limiter stages' noise, divided by the input stage's gain of about 5, is left out, and so are the cascode, the follower and the bias cells. With them left out the model stays within 0.6 to 2.9 % of .noise (sign-off run of commit 3be5eae).
- The photodiode is the specification's bench model (0.25 pF with 20 Ohm). A larger photodiode raises C_T and with it the noise and the loss of bandwidth shown under Connecting the receiver.
- Current density is not checked by signoff. The tables above were computed from the drawn widths and the fast_hot currents.

These plan targets are missed although every row of the specification is met:

- The TIA loop gain is 7.9 at slow_hot and 12.2 at fast_cold against a target of 9 to 11 (stability testbench, commit 3be5eae). Beta falls to about 280 at slow_hot, where the Q1 base current is 13.0 uA.
- VT sits at 2.07 to 2.10 V over the five corners (ac testbench, commit 3be5eae) against a budget of 1.81 to 2.05 V, because the drop across Rc is 0.47 V. The regulator keeps 0.925 V of headroom at 3.0 V and -40 C against the planned 0.95 V, and still regulates there.
- The comparator chain gain is about 39 dB at tt against the planned 44 dB, and the input stage reaches 9.3 to 9.7 GHz at the slow corners against 10 GHz (scratch runs of the chain with ideal supplies). The signal at X still limits the chain fully.
- The LV NMOS tails of the limiter and output_buffer stages see up to 1.24 V of Vds at fast_hot, because VT is high. This is above the LV devices' nominal 1.2 V.
- The trim DAC range at slow_cold is 4.20 uA, 5 % above its limit, because IREFR there is about 13 % below its PTAT value.
- The input pair is drawn in two rows of eighteen devices rather than one row of thirty-four. One row would be about 200 um long, and two rows facing one base channel halve the base wiring on X while the checkerboard order keeps a common centroid.
