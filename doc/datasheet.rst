perlanephotoreceiver datasheet
==============================

perlanephotoreceiver is one 5 Gb/s NRZ optical receiver channel for IHP SG13G2. A common-emitter npn13G2 TIA turns the photocurrent into a voltage at node X. An identical replica TIA, low-pass filtered to XF, gives the reference, so the decision threshold sits at zero input current. A bipolar CML limiting comparator (input_stage and two limiter_stage cells) decides, and a CML output_buffer drives the CDR. Two 6-bit current DACs move the threshold: the trim DAC on the replica input cancels the offset, and the test DAC on the signal input lets a tester without light find the toggle point. Every bipolar circuit runs from the internal rail VT made by the regulator, and every bias current is PTAT from one core in bias.

Every figure below is from the schematic with estimated wire loads. No cell is drawn yet, so nothing here is extracted.

Pins
----

=============  =========  ==========================================================================
Pin            Direction  Function
=============  =========  ==========================================================================
VCC            supply     3.0 to 3.6 V
GND            ground     substrate and return
IN             input      photodiode anode; photocurrent into IN is positive
DOUTP, DOUTN   output     CML data into the CDR; DOUTP is high for positive photocurrent
TEST           input      high enables the test DAC onto IN
TDAC[5:0]      input      test DAC code, offset binary, 32 is zero current
TRIM[5:0]      input      trim DAC code, offset binary, 32 is zero current
=============  =========  ==========================================================================

Digital pins are 3.3 V CMOS levels referred to VCC and GND and must be driven. With TEST low the test DAC carries no current, and the one switch that touches IN adds less than 1 fF.

Operating conditions
--------------------

The photocurrent must be balanced about zero (the testbenches use PRBS7 between -10 and +10 uA with 25 ps edges), because the threshold sits at zero input current. The photodiode is modelled as 0.25 pF with 20 Ohm in series and its cathode on VCC. The CDR input is 150 fF across DOUTP and DOUTN with 20 fF of wiring on each side.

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

All figures in this table come from the sign-off run ``signoff run signoff/receiver.toml`` of commit 836956e, on the schematic. The Vce row runs at 3.6 V and 105 C at each corner it names. Power is held at tt alone.

=======================================  ==============  ======  =========  ========  =========  ========
Figure                                   Limit           tt      slow_cold  slow_hot  fast_cold  fast_hot
=======================================  ==============  ======  =========  ========  =========  ========
Transimpedance X - XF (dBOhm)            59 to 65        62.31   63.01      62.99     61.47      61.59
Bandwidth (GHz)                          at least 3.5    4.96    4.22       4.16      5.94       5.76
Input noise, 1 MHz to 3.5 GHz (uA rms)   at most 0.7     0.269   0.236      0.316     0.234      0.304
Noise density, average (pA/rtHz)         7.5 (stretch)   4.54    4.00       5.34      3.96       5.14
Comparator errors, 254 bits              0               0       0          0         0          0
Comparator vertical eye (mV)             at least 100    665     531        745       580        804
DOUTP/DOUTN errors, 254 bits             0               0       0          0         0          0
Power (mW)                               at most 75      52.3
Test-mode error (uA)                     at most 0.3     0.027   0.024      0.027     0.069      0.087
Test DAC largest step (uA)               at most 0.2     0.120   0.081      0.132     0.109      0.171
Trim DAC largest step (uA)               at most 0.4     0.200   0.135      0.220     0.181      0.285
Trim DAC range, smaller end (uA)         at least 4      6.20    4.20       6.82      5.62       8.83
Largest npn13G2 Vce (V)                  at most 1.5     1.347              1.344                1.349
TIA loop phase margin (deg)              at least 45     68.4    68.1       70.6      67.6       68.9
Regulator phase margin (deg)             at least 45     66.1    66.3       69.4      67.3       67.8
Start-up settling (us)                   at most 10      0.95    0.98       0.97      1.00       0.94
=======================================  ==============  ======  =========  ========  =========  ========

Over the 30 fixed-seed mismatch samples at tt in the same run, the threshold before trim lies between -2.65 and +3.62 uA with a sigma of 1.66 uA, and after the production trim between -0.139 and +0.146 uA (limit within 0.5 uA). The stretch limit of 0.8 uA on the sigma before trim is missed. Each input_stage side and Q3 would need about 60 separate instances to reach it, which the budget for the load on X does not allow.

Corner crossings
----------------

Each block's testbenches were also run once, outside CI, at the crossings of the specification's ranges that the five corners leave out. slow_cold already is the slow and cold crossing. The three corners below are defined in crossings/receiver.toml, and ``make crossings`` runs them. Every row is met there on the schematic.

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
Bandwidth (GHz)                          at least 3.5    5.62          4.72                5.17
Input noise (uA rms)                     at most 0.7     0.304         0.336               0.219
Comparator errors, 254 bits              0               0             0                   0
Comparator vertical eye (mV)             at least 100    766           681                 594
DOUTP/DOUTN errors, 254 bits             0               0             0                   0
Test-mode error (uA)                     at most 0.3     0.042         0.044               0.061
Test DAC largest step (uA)               at most 0.2     0.163         0.159               0.091
Trim DAC largest step (uA)               at most 0.4     0.271         0.264               0.151
Trim DAC range, smaller end (uA)         at least 4      8.39          8.18                4.67
TIA loop phase margin (deg)              at least 45     69.5          72.0                66.3
Regulator phase margin (deg)             at least 45     73.0          75.0                62.3
Start-up settling (us)                   at most 10      0.97          0.99                1.01
=======================================  ==============  ============  ==================  ==================

The TIA loop gain falls to 7.5 at slow_fast_passives, where beta is lowest (a Q1 base current of 15.6 uA), and the bandwidth there is still 4.72 GHz.

DC operating point
------------------

Node voltages at tt in the dark, both DACs at code 32, from ``signoff sim signoff/receiver.toml ac --corner tt``:

======  =======
Node    V
======  =======
IN      0.823
F       0.828
X       1.615
XR      1.615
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

Beta and C_T come from ``signoff sim signoff/receiver.toml stability --corner tt``. The DC current in Rf is Q1's base current alone, so the loop probe's operating-point current is the base current of the twelve Q1 instances. C_T is the capacitance at IN seen through Rf at 100 MHz, and it contains the photodiode, the wire load, the test DAC switch and Q1.

================================  ==========  ==============================
Quantity                          Value       Source
================================  ==========  ==============================
Q1 base current                   4.243 uA    stability, q1_base_ua
Drop across Rc                    0.4726 V    stability, tia_drop_v
Rc (rppd w=10u l=5.25u)           141.9 Ohm   kit model at res_typ
Q1 collector current              3.331 mA    drop over Rc
Beta                              785         collector over base current
C_T                               0.371 pF    stability, c_t_pf
================================  ==========  ==============================

With kT/q = 25.86 mV this gives 3.33 mA, equal to the simulated collector current. The current is set by the PTAT drop across Rc, so gm1 stays constant over temperature. The drop is 0.47 V at 27 C rather than the planned 0.34 V, because at this current the loop gain and bandwidth need Rc near 140 Ohm.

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

The plots are made by ``make plots`` (doc/plots.py) from the tt runs of the ac, noise and prbs testbenches.

.. figure:: figures/transimpedance_tt.png

   Transimpedance from photocurrent to X - XF at tt (``signoff sim signoff/receiver.toml ac --corner tt``).

.. figure:: figures/noise_density_tt.png

   Input-referred noise density at tt (``signoff sim signoff/receiver.toml noise --corner tt``). Below the reference filter corner near 100 MHz the replica TIA's noise adds to the signal TIA's.

.. figure:: figures/eye_tt.png

   Eye diagrams over two PRBS7 periods at +-10 uA at tt (``signoff sim signoff/receiver.toml prbs --corner tt``).

Known departures from the plan
------------------------------

These plan targets are missed although every row of the specification above is met. They are kept here so that later work can take them up.

- The TIA loop gain is 7.9 at slow_hot and 12.2 at fast_cold against a target of 9 to 11 (stability testbench). Beta falls to about 330 at slow_hot.
- VT sits at 2.08 to 2.12 V over the corners against a budget of 1.81 to 2.05 V, because the drop across Rc is 0.47 V. The regulator keeps 0.925 V of headroom at 3.0 V and -40 C against the planned 0.95 V, and still regulates there.
- The comparator chain gain is about 39 dB at tt against the planned 44 dB, and the input stage reaches 9.3 to 9.7 GHz at the slow corners against 10 GHz (scratch runs of the chain with ideal supplies). The signal at X still limits the chain fully.
- The LV NMOS tails of the limiter and output_buffer stages see up to 1.24 V of Vds at fast_hot, because VT is high. This is above the LV devices' nominal 1.2 V.
- The trim DAC range at slow_cold is 4.20 uA, 5 % above its limit, because IREFR there is about 13 % below its PTAT value.
