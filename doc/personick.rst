Q1 collector current
====================

Q1 of the TIA runs at the collector current that minimises the integrated
input noise of a common-emitter front end for NRZ data:

.. math::

   I_{C,opt} = 2\pi \frac{kT}{q} C_T B \sqrt{\beta \frac{I_3}{I_2}}

with the Personick integrals I2 = 0.56 and I3 = 0.087 and the bit rate
B = 5 Gb/s. Equation (4) of *Multichannel Photoreceiver Arrays for Parallel
Optical Interconnects* prints the ratio as I2/I3. That form is a misprint,
because it gives over 20 mA here, while the paper's own choice of 1 to 1.5 mA
agrees with I3/I2.

Simulated inputs
----------------

Beta and C_T are taken from the stability testbench at tt (3.3 V, 27 C),
schematic, whose loop probe at F/FB gives both. The DC current in Rf is Q1's
base current alone, so the probe's operating-point current is the base
current of the twelve Q1 instances. C_T is the imaginary part of the
admittance at IN, seen through Rf by the voltage-injection run, at 100 MHz.
It contains the photodiode, the wire load, the test DAC's switch capacitance
and Q1.

================================  ==============  =================================
Quantity                          Value           Source
================================  ==============  =================================
Q1 base current                   4.243 uA        stability, tt: q1_base_ua
Drop across Rc                    0.4726 V        stability, tt: tia_drop_v
Rc (rppd w=10u l=5.25u, typical)  141.9 Ohm       kit rppd model at res_typ
Q1 collector current              3.331 mA        drop over Rc
Beta                              785             collector over base current
C_T                               0.371 pF        stability, tt: c_t_pf
kT/q at 27 C                      25.86 mV
================================  ==============  =================================

Result
------

.. math::

   I_{C,opt} = 2\pi \cdot 25.86\,\mathrm{mV} \cdot 0.371\,\mathrm{pF}
   \cdot 5\,\mathrm{GHz} \cdot \sqrt{785 \cdot 0.087/0.56} = 3.33\,\mathrm{mA}

The simulated collector current at tt is 3.33 mA, on the optimum. It is set
by the PTAT drop across Rc, so it scales with absolute temperature at the
other corners while gm1 stays constant. The drop is 0.47 V at 27 C rather
than 0.34 V, because the loop gain and bandwidth rows need Rc near 140 Ohm at
this current.
