Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and the fix now in the design. Figures come from ``signoff sim`` runs of the schematic unless a scratch run is named.

TIA bandwidth short with the planned collector load
---------------------------------------------------

With Rc at 100 Ohm and a 0.34 V drop, the ac testbench gave 3.40 GHz at tt and 3.39 GHz at slow_hot, below the 3.5 GHz limit. The loop gain was about 7 to 9 rather than 10, because beta near 800 puts r_pi of the twelve Q1 instances beside Rf, and the loop was over-damped. Rc is now 142 Ohm with a PTAT drop of 0.47 V at 27 C, which keeps Q1 at the Personick current and gives 4.96 GHz at tt and 4.16 GHz at slow_hot. VT rises to about 2.09 V, so the regulator has 0.925 V of headroom at 3.0 V and -40 C instead of the planned 0.95 V; it still regulates there.

Noise and bandwidth lost through VCAS
-------------------------------------

The two-diode VCAS, shared by both cascodes, put diode noise onto X (about 4 % of the noise power) and cut the bandwidth at slow_hot from 4.10 to 3.71 GHz. A 40 um by 40 um MIM capacitor now decouples VCAS.

PTAT core 5 % low
-----------------

The core ran at 24.4 uA instead of 25.6 uA because the two NMOS of the core sit at different Vds, so IREFT was 3.77 uA instead of 3.84 uA. The core resistor was trimmed to l=8.65u.

Current sinks high through drain-induced barrier lowering
----------------------------------------------------------

The LV NMOS sinks sit at 0.8 to 1.1 V of Vds while the VBN diode sits near 0.46 V, and an l=1u sink carries about 1.4 times its diode's current there. With widths scaled straight from the unit sink the comparator tails drew 9.8 mA instead of 6.8 mA and the TIA follower 1.69 mA instead of 1.5 mA. Each sink width is now scaled down (0.68 to 0.71 of the unit scaling in the comparator chain, w=130u in the TIA), with the reason beside the device.

Comparator chain gain too low at budget currents
-------------------------------------------------

The first loads (150 Ohm on the input stage, 300 Ohm on the limiters) gave 35 dB at tt and 32 dB at fast_hot in a scratch chain. The input stage now swings more, which is safe because its bases sit 0.25 to 0.43 V below VT, and the limiters have 400 Ohm loads with Nx=1 devices. The chain reaches about 39 dB at tt, short of the planned 44 dB, and the signal at X still limits it fully (eye of 665 mV at tt in the prbs testbench).

Output buffer loading the second limiter
----------------------------------------

Nx=4 buffer devices cut the second limiter to 8 GHz through their Miller capacitance. The buffer pair is now Nx=2, which gives 12 to 15 GHz.

Testbench traps
---------------

- A ``.save`` line in a ``.noise`` deck leaves ngspice with no noise data, so the noise testbench saves nothing.
- Measures taken in one AC run are lost when the next AC run makes a new plot, so the stability testbench copies them into control variables.
- A step on the DAC pins after the operating point needs more settling than the PRBS lead-in, because the reference filter's time constant is about 1.6 ns, so the pins are held static from the operating point.
