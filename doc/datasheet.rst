perlanephotoreceiver datasheet
==============================

perlanephotoreceiver is one 5 Gb/s NRZ optical receiver channel for IHP SG13G2. A common-emitter npn13G2 TIA turns the photocurrent into a voltage at node X. An identical replica TIA, low-pass filtered to XF, gives the reference, so the decision threshold sits at zero input current. A bipolar CML limiting comparator (input_stage and two limiter_stage cells) decides, and a CML output_buffer drives the CDR. Two 6-bit current DACs move the threshold: the trim DAC on the replica input cancels the offset, and the test DAC on the signal input lets a tester without light find the toggle point. Every bipolar circuit runs from the internal rail VT made by the regulator, and every bias current is PTAT from one core in bias.

The tia and input_stage cells are drawn, and every testbench of the receiver simulates them from their capacitance-extracted layouts. The other cells are schematics with estimated wire loads. Every figure below names the run that made it.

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
=============  =========  ==========================================================================

Digital pins are 3.3 V CMOS levels referred to VCC and GND and must be driven. With TEST low the test DAC carries no current, and the one switch that touches IN adds less than 1 fF.

Operating conditions
--------------------

The photodiode connects between VPD (cathode) and IN (anode). The photocurrent must be balanced about zero (the testbenches use PRBS7 between -10 and +10 uA with 25 ps edges), because the threshold sits at zero input current. A unipolar light signal needs its mean removed first. The photodiode is modelled as 0.25 pF with 20 Ohm in series. The CDR input is 150 fF across DOUTP and DOUTN with 20 fF of wiring on each side.

=========  =======  ============  ===========================
Corner     Process  Supply (V)    Temperature (C)
=========  =======  ============  ===========================
tt         tt       3.3           27
slow_cold  ss, wcs  3.0           -40
slow_hot   ss, wcs  3.0           105
fast_cold  ff, bcs  3.6           -40
fast_hot   ff, bcs  3.6           105
=========  =======  ============  ===========================

Results
-------

All figures in this table come from the sign-off run ``signoff run signoff/receiver.toml`` of commit 0250549, with tia and input_stage extracted and the other cells on the schematic. The Vce rows run at 3.6 V and 105 C at each corner they name. Power is held at tt alone. The last four rows are the project's own, beyond the specification.

=======================================  ==============  ======  =========  ========  =========  ========
Figure                                   Limit           tt      slow_cold  slow_hot  fast_cold  fast_hot
=======================================  ==============  ======  =========  ========  =========  ========
Transimpedance X - XF (dBOhm)            59 to 65        62.32   63.02      63.00     61.46      61.58
Bandwidth (GHz)                          at least 3.5    4.89    4.14       4.11      5.84       5.71
Input noise, 1 MHz to 3.5 GHz (uA rms)   at most 0.7     0.272   0.240      0.320     0.237      0.308
Noise density, average (pA/rtHz)         7.5 (stretch)   4.59    4.05       5.41      4.00       5.20
Comparator errors, 254 bits              0               0       0          0         0          0
Comparator vertical eye (mV)             at least 100    666     532        747       581        806
DOUTP/DOUTN errors, 254 bits             0               0       0          0         0          0
Power (mW)                               at most 75      52.4
Test-mode error (uA)                     at most 0.3     0.027   0.024      0.027     0.070      0.087
Test DAC largest step (uA)               at most 0.2     0.120   0.081      0.132     0.109      0.171
Trim DAC largest step (uA)               at most 0.4     0.200   0.135      0.220     0.181      0.285
Trim DAC range, smaller end (uA)         at least 4      6.20    4.20       6.82      5.62       8.83
Largest npn13G2 Vce, PRBS (V)            at most 1.5     1.178              1.177                1.178
TIA loop phase margin (deg)              at least 45     66.1    66.1       68.3      65.3       66.3
Regulator phase margin (deg)             at least 45     64.0    64.1       67.4      65.3       65.8
Start-up settling (us)                   at most 10      0.95    0.98       0.97      1.00       0.94
Errors with VCC ripple, 254 bits         0               0       0          0         0          0
Errors at +-250 uA, 254 bits             0               0       0          0         0          0
Largest Vce, -250 to +250 uA DC (V)      at most 1.5     1.379              1.407                1.345
=======================================  ==============  ======  =========  ========  =========  ========

Over the 30 fixed-seed mismatch samples at tt in the same run, the threshold before trim lies between -2.66 and +4.29 uA with a sigma of 2.04 uA, and after the production trim between -0.142 and +0.114 uA (limit within 0.5 uA). Three samples needed the second read. The test-mode prediction of each sample, made with that sample's own wafer-test LSB, lies within 0.004 to 0.073 uA of its true threshold (own limit 0.3 uA). The stretch limit of 0.8 uA on the sigma before trim is missed. Each input_stage side and Q3 would need about 60 separate instances to reach it, which the budget for the load on X does not allow.

The ripple row applies 50 mVpp of VCC ripple at 1.1 GHz, and the eye at the comparator output stays within 1.4 mV of the eye without ripple at every corner. At +-250 uA the comparator eye is 526 to 818 mV over the corners.

Supply rejection
----------------

VCC ripple reaches the decision input by two paths. Through the photodiode capacitance it drives 2 pi f C_pd v into IN, which the replica's dummy cancels only below the reference filter corner near 100 MHz. The cathode and the dummy therefore return to VPD, which is VCC through 1 kOhm of rppd and 29 pF of MIM (corner near 5 MHz), and above that corner the injected current levels off. Through the regulator, ripple on VT moves X by about 1/(1 + A) inside the TIA loop while XF does not follow above the filter corner.

``make psrr`` runs the psrr testbench of records/receiver.toml at the five corners and draws the plot. It divides the response of X - XF to VCC by the transimpedance at each frequency, which gives the photocurrent that would move the decision input as much as one volt of ripple. At commit 0250549 the worst is 19.5 uA per V near 87 MHz at slow_hot (about 1 uA peak to peak for 50 mVpp), and at 1 GHz it is 5.3 to 8.4 uA per V over the corners. VT follows 4 to 6 % of the VCC ripple at 1 GHz.

.. figure:: figures/supply_rejection.png

   Input-referred supply rejection at the five corners (``make psrr``, commit 0250549).

Overload
--------

A positive photocurrent I leaves IN through Rf and lowers F by Rf I, so the follower's Vce grows by the same amount. The follower collectors of each TIA therefore sit on their own rail VFC, about 190 Ohm of rppd below VT, decoupled by 1.9 pF of MIM. The PTAT follower current drops 0.28 V there at 27 C (ac testbench operating point at tt, commit 0250549). The mean photocurrent flows through the VPD filter resistor, which at 250 uA drops about 0.25 V and leaves the photodiode more than 1.7 V of reverse bias at 3.0 V.

The soa testbench sweeps a DC photocurrent from 0 to +250 uA and from 0 to -250 uA at 3.6 V and 105 C and scans the Vce of every npn13G2 (1.407 V at worst, at slow_hot), and the prbs_overload testbench sends PRBS7 at +-250 uA error-free at every corner (both in the table above). With the follower collectors on VT the same sweep reaches 1.63 V at fast_hot (scratch run).

Corner crossings
----------------

Each block's testbenches were also run once, outside CI, at the crossings of the specification's ranges that the five corners leave out. slow_cold already is the slow and cold crossing. The three corners below are defined in crossings/receiver.toml, and ``make crossings`` runs them. The figures below are from ``make crossings`` at commit 0250549, with tia and input_stage extracted, and every row is met there. The supply ripple, overload and mismatch testbenches were not run at the crossings.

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

Node voltages at tt in the dark, both DACs at code 32, from the ac testbench of the sign-off run of commit 0250549:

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

Q1 collector current
--------------------

Q1 runs at the collector current that minimises the integrated input noise of a common-emitter front end for NRZ data:

.. math::

   I_{C,opt} = 2\pi \frac{kT}{q} C_T B \sqrt{\beta \frac{I_3}{I_2}}

with the Personick integrals I2 = 0.56 and I3 = 0.087 and B = 5 Gb/s. Equation (4) of *Multichannel Photoreceiver Arrays for Parallel Optical Interconnects* (in translation) prints the ratio as I2/I3. That form gives over 20 mA here, while the paper's own choice of 1 to 1.5 mA agrees with I3/I2, so I3/I2 is used.

Beta and C_T come from the stability testbench at tt in the sign-off run of commit 0250549, with tia and input_stage extracted. The DC current in Rf is Q1's base current alone, so the loop probe's operating-point current is the base current of the twelve Q1 instances. C_T is the capacitance at IN seen through Rf at 100 MHz, and it contains the photodiode, the wire load, the test DAC switch and Q1.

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

===========  =============  ==========  ============================  ========================================
Cell         Size (um)      Area (um2)  Extracted wiring (fF)         Main nets (fF)
===========  =============  ==========  ============================  ========================================
tia          90.0 x 30.0    2696        168.3, most between supplies  IN 9.6, X 28.4, FB 0.4
input_stage  105.3 x 52.1   5484        154.1                         INN 16.6, INP 16.6, OUTP 32.2, OUTN 32.3
===========  =============  ==========  ============================  ========================================

In tia, Q1's twelve instances form one row at a 6.7 um pitch with the IN strap under their bases, and Rf stands at the left end of that row with its far end brought out as the pin FB beside F. The cascode row of eight sits above, then two follower rows of eight that share one VFC collector plate. Node X is one Metal2 strap between the cascode collectors and the follower bases, with Rc at its right end. The follower sink and the substrate tie are at the left.

In input_stage, the sixteen instances of each side and a dummy at each end form two rows of eighteen. The order is a checkerboard (ABAB in one row, BABA in the other), so both sides share a centroid in x and y, and the second row is mirrored so that both rows' bases face one channel that carries the INP and INN straps. The collector and base straps change places between the rows, so each side has the same stub lengths and crossings (INN and INP agree within 0.4 % in the extraction). The dummies have collector, base and emitter tied to VT, and LVS drops them as shorted devices. The tail NMOS is centred below the array and the two loads sit symmetrically above it.

.. figure:: figures/layout_tia.png

   tia as drawn, 90 um by 30 um (``make plots``, commit 0250549).

.. figure:: figures/layout_input_stage.png

   input_stage as drawn, 105 um by 52 um (``make plots``, commit 0250549).

Current density
~~~~~~~~~~~~~~~

Straps, vias and contacts are sized for the currents at fast_hot against the SG13G2 Process Specification, section Maximum Current Densities (105 C, 11 years): 1 mA per um of Metal1, 2 mA per um of Metal2 to Metal5, 0.3 mA a contact and 0.4 mA a via. signoff does not check current density, so the tables below take the drawn widths and the fast_hot operating point of the schematic (tia: Rc 4.74 mA, follower 1.97 mA; input_stage: the 2.2 mA design tail current, fully switched where that is worse).

====================================  =====  =====  =========  ====  ======
tia strap                             Layer  Width  Current    mA    Limit
                                             (um)   (mA)       /um   mA/um
====================================  =====  =====  =========  ====  ======
GND strap (all of the cell)           M3     4.0    6.71       1.68  2
VT strap                              M3     3.0    4.74       1.58  2
X strap                               M2     2.9    4.74       1.63  2
C1 strap, worst segment               M2     1.19   1.19       1.0   2
VFC plate                             M1     5.54   1.97       0.36  1
F strap to the sink                   M3     1.555  1.97       1.27  2
Sink drain and source strips          M2     0.8    0.39       0.49  2
====================================  =====  =====  =========  ====  ======

Rc's contact bars are 9.86 um long at each end, about 29 contacts' worth, or 0.16 mA each, and 21 Via1 (and 21 Via2 at the VT end) carry its 4.74 mA at 0.23 mA a via. Each Q2 collector has 4 Via1 (0.15 mA each).

====================================  =====  =====  =========  ====  ======
input_stage strap                     Layer  Width  Current    mA    Limit
                                             (um)   (mA)       /um   mA/um
====================================  =====  =====  =========  ====  ======
Collector strap, worst segment        M2     0.6    0.55       0.92  2
Collector riser to the load           M4     2.0    2.2        1.1   2
VT strap over the loads               M3     2.0    2.2        1.1   2
Emitter trunk below the second row    M4     1.5    2.2        1.47  2
Tail drain strip, inner               M2     0.8    0.73       0.92  2
Ground bus                            M2     2.0    2.2        1.1   2
====================================  =====  =====  =========  ====  ======

Each riser joins a row strap through 5 Via2 and 5 Via3 (0.22 mA a via), and each load head through 9 Via1 and 10 Via2 and Via3 (at most 0.24 mA a via).

Test mode and trim
------------------

The tester sets TEST high, holds TRIM at a known code, steps TDAC and reads the polarity of DOUTP - DOUTN, averaging repeated reads near the toggle point. The trim script turns the table of code against ones fraction into a threshold and a new trim code:

.. code-block:: text

   python3 -m perlane.trim TABLE.csv --trim-read 32 --temp 27 [--lsb 0.121 --lsb-temp 27]

The table is a CSV file with the header ``code,ones``. The script finds the 50 % point by interpolation, converts it to a threshold with the test DAC LSB, and prints ``threshold_ua`` and ``trim`` = TRIM_read - round(I_th / LSB_trim). Because both DACs mirror one reference in a 3:5 ratio, the trim code does not depend on the LSB.

The LSB follows the rppd sheet spread of about 10 %, which no on-chip reference removes. The tester therefore measures the test DAC full scale once at wafer test (TEST high, codes 0 and 63, current into IN at its operating voltage) and gives the script that LSB together with the temperature it was measured at. The LSB is PTAT, so the script scales it by the ratio of absolute temperatures at every read. Without a measured LSB the script uses the nominal 0.12 uA at 27 C scaled the same way, and says so.

===========  ===============================================================================================
Exit status  Meaning
===========  ===============================================================================================
0            ``threshold_ua`` and ``trim`` printed
3            no toggle in the test range; read again with ``second_read_trim`` (16 codes lower when every read is low, 16 higher when every read is high)
1            missing, garbled or non-monotonic table, or a trim code or second read outside 0 to 63
===========  ===============================================================================================

The testmode and trim testbenches call the same script. In simulation each read is noise-free, so the testbenches find the toggle point by successive approximation (codes 0 and 63, then bisection, about eight codes a read) instead of stepping all 64 codes, and hand the script the codes they read.

The trim testbench follows the production flow on each mismatch sample. It measures that die's test DAC full scale, makes the test-mode read with that LSB, compares the predicted threshold with the one found by sweeping the photocurrent, and then trims. The testmode testbench runs at every corner without mismatch and moves the threshold to about +3 and -3 uA with TRIM. Each operating point in these testbenches is solved from scratch, and one that fails, or whose VT moves more than 10 mV from the session's first solution, is solved again in a new ngspice session with the same pin settings.

DAC references
--------------

==========  ==============  ====================  =================================
DAC         LSB at 27 C     Full scale at 27 C    Reference from bias
==========  ==============  ====================  =================================
test        0.12 uA         -3.84 to +3.72 uA     IREFT, 3.84 uA
trim        0.20 uA         -6.4 to +6.2 uA       IREFR, 6.4 uA
==========  ==============  ====================  =================================

Both references are PTAT. The input-referred offset comes mostly from Vbe mismatch, which is PTAT, divided by a transimpedance that does not move with temperature, so a PTAT trim current keeps the trimmed threshold over temperature.

Plots
-----

The plots are made by ``make plots`` (doc/plots.py and doc/layout_plots.py) from the tt runs of the ac, noise and prbs testbenches and from the drawn cells. The ones below were made at commit 0250549, with tia and input_stage extracted.

.. figure:: figures/transimpedance_tt.png

   Transimpedance from photocurrent to X - XF at tt (``signoff sim signoff/receiver.toml ac --corner tt``).

.. figure:: figures/noise_density_tt.png

   Input-referred noise density at tt (``signoff sim signoff/receiver.toml noise --corner tt``). Below the reference filter corner near 100 MHz the replica TIA's noise adds to the signal TIA's.

.. figure:: figures/eye_tt.png

   Eye diagrams over two PRBS7 periods at +-10 uA at tt (``signoff sim signoff/receiver.toml prbs --corner tt``).

Known departures from the plan
------------------------------

These plan targets are missed although every row of the specification above is met. They are kept here so that later work can take them up.

- The TIA loop gain is 7.9 at slow_hot and 12.2 at fast_cold against a target of 9 to 11 (stability testbench, commit 0250549). Beta falls to about 280 at slow_hot, where the Q1 base current is 13.0 uA.
- VT sits at 2.07 to 2.10 V over the five corners (ac testbench, commit 0250549) against a budget of 1.81 to 2.05 V, because the drop across Rc is 0.47 V. The regulator keeps 0.925 V of headroom at 3.0 V and -40 C against the planned 0.95 V, and still regulates there.
- The comparator chain gain is about 39 dB at tt against the planned 44 dB, and the input stage reaches 9.3 to 9.7 GHz at the slow corners against 10 GHz (scratch runs of the chain with ideal supplies). The signal at X still limits the chain fully.
- The LV NMOS tails of the limiter and output_buffer stages see up to 1.24 V of Vds at fast_hot, because VT is high. This is above the LV devices' nominal 1.2 V.
- The trim DAC range at slow_cold is 4.20 uA, 5 % above its limit, because IREFR there is about 13 % below its PTAT value.
- The input pair is drawn in two rows of eighteen devices rather than one row of thirty-four. One row would be about 200 um long, and two rows facing one base channel halve the base wiring on X while the checkerboard order keeps a common centroid.
