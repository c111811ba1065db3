Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and the fix now in the design. Figures come from ``signoff sim`` runs of the schematic unless a scratch run is named.

TIA bandwidth short with the planned collector load
---------------------------------------------------

With Rc at 100 Ohm and a 0.34 V drop, the ac testbench gave 3.40 GHz at tt and 3.39 GHz at slow_hot, below the 3.5 GHz limit. The loop gain was about 7 to 9 rather than 10, because beta near 800 puts r_pi of the twelve Q1 instances beside Rf, and the loop was over-damped. Rc is now 142 Ohm with a PTAT drop of 0.47 V at 27 C, which keeps Q1 at the Personick current and gives 4.96 GHz at tt and 4.16 GHz at slow_hot. VT rises to about 2.09 V, so the regulator has 0.925 V of headroom at 3.0 V and -40 C instead of the planned 0.95 V, and it still regulates there.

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

Reference filter resistor twice its value
-----------------------------------------

The first top cell drew the filter resistor as rppd w=2u l=1.2u, which the kit models at about 189 Ohm once its end resistance is counted, not the 100 Ohm that keeps the input_stage base current below 0.2 uA input-referred. It is now w=4u l=1.3u, about 101 Ohm.

Test DAC slow to solve with its bits switched off
-------------------------------------------------

The first current_dac switched unused bits off. A switched-off PMOS drain then floated to VCC and the sum node floated while the DAC was disabled, so every code change needed gmin stepping and one test-mode read took 110 to 270 s. The DAC now steers each bit either into the sum node or to ground, with an inverter a bit, and parks the sum node at ground while EN is low.

Test-mode reads slow in the whole channel
-----------------------------------------

Even with the steering DAC, each code step of the whole channel needed gmin stepping (about 1 to 9 s a step), so stepping all 64 codes made the trim testbench too long for 30 samples. The testbenches now find the toggle point by successive approximation (codes 0 and 63, then bisection), about eight reads a search. The trim script takes any set of codes, so the same script serves a tester that steps every code.

Temperature change lost the operating point
-------------------------------------------

Measuring the test DAC LSB at 27 C inside the same ngspice session as the corner's own temperature (``option temp=27``) lost the operating point at the slow corners, with ngspice reporting trouble at the bias core. The wafer-test measurement now runs in its own ngspice process, with the header's temperature replaced.

Forcing IN with a source
------------------------

Holding IN at its operating voltage with a 1 mOhm source in the whole channel failed at slow_cold (timestep too small in the operating point). The LSB is now measured in the whole channel with the TIA itself holding IN and a zero-volt ammeter in series with the test DAC output, which the channel cell brings out as a port.

Testbench traps
---------------

- A ``.save`` line in a ``.noise`` deck leaves ngspice with no noise data, so the noise testbench saves nothing.
- Measures taken in one AC run are lost when the next AC run makes a new plot, so the stability testbench copies them into control variables.
- A step on the DAC pins after the operating point needs more settling than the PRBS lead-in, because the reference filter's time constant is about 1.6 ns, so the pins are held static from the operating point.
