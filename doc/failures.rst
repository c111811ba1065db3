Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the design. Figures come from ``signoff sim`` runs unless a scratch run is named. Those met before tia and input_stage were drawn are from the schematic.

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

Supply ripple through the photodiode
------------------------------------

With the photodiode cathode and the replica's dummy on VCC, 50 mVpp of VCC ripple at 1.1 GHz gave 145 comparator errors and 95 errors at DOUTP/DOUTN in 254 bits at tt (scratch run of the prbs_ripple testbench on that connection). Above the reference filter corner the ripple current through the photodiode capacitance reaches X alone. The cathode and the dummy now return to VPD, which is VCC through 1 kOhm and 29 pF (corner near 5 MHz), and the same run is error-free.

Follower past the Vce limit in overload
---------------------------------------

With the follower collectors on VT, the DC overload sweep in the soa testbench reached 1.63 V of Vce on Q3 at fast_hot, 3.6 V and 105 C (scratch run with the follower rail shorted to VT), because +250 uA through Rf lowers F by 0.35 V. Each TIA's follower now has its own rail VFC, about 190 Ohm below VT and decoupled by 1.9 pF, which takes 0.28 V of the PTAT follower current at 27 C.

Overload sweep losing the operating point
-----------------------------------------

A DC sweep of the photocurrent from -250 to +250 uA, run after the PRBS transient, failed at its first point in the bias core's self-heating node. The soa testbench now runs two sweeps that start at zero, one up to +250 uA and one down to -250 uA, before the transient.

Operating points lost with the drawn input stage
------------------------------------------------

With the extracted cells in place, the first sign-off run lost operating points that the schematic had always found. One trim sample of 30 and the testmode run at fast_cold gave no figure, and the prbs_overload run at fast_cold failed its initial operating point. At fast_cold one photocurrent sweep settled in a false state with VT at 2.86 V and DOUTP - DOUTN stuck at -1.28 V. The same testbench on the schematic input_stage and tia met the row (0.097 uA), and a scratch run of the extracted netlist without the four input-pair dummies also met it. The dummies had every terminal on GND, the substrate's own potential, and ngspice reported NaN in the self-heating limiter of the npn13G2 during gmin stepping. The dummies are now tied to VT, which still lets LVS drop them as shorted devices, and the testmode run at fast_cold gives 0.070 uA with no retry.

Three changes in the testbenches go with it. Every op in the test-mode and trim sessions starts from scratch, and which stepping path succeeds depends on what the session solved before, so a failed solution, or one whose VT moved more than 10 mV from the session's first, is solved again in a new ngspice session with the same pin settings. Each session puts 1 TOhm from every node to ground (10 GOhm at the third attempt), which on its own recovered one trim sample in a scratch replay. The PRBS photocurrent now starts dark and reaches its first level within one edge, so the initial operating point of the overload run is the dark one.

The bias cell alone, started in a transient from the false state's node voltages at fast_cold, returned to its normal point (scratch run), so the false state is taken to be a solver artefact and not a second operating point of the bias core.

Layout of the tia
-----------------

The Via1 row on the substrate tie first used the tie's full Metal1 length, so the end vias lacked enclosure (DRC V1.c and V1.c1). The row is now pulled in 0.16 um at each end. The GND pin box stuck out of its Metal3 strap after the strap was moved (DRC Pin.f_M3), and the pin now takes its edges from the strap.

Layout of input_stage
---------------------

- Two rows of npn13G2 cells at a 6.46 um step left their substrate rings 0.20 um apart against the 0.21 um of rule Act.b. The rows now share their rings at a 5.76 um step, with a 5.8 um pitch in each row.
- Via arrays centred on the 0.325 um dummy bars landed off the 5 nm grid (DRC V1.a and the via off-grid check). Each array's origin is snapped to 5 nm.
- The tail's 19 um fingers put n+ more than 20 um from a substrate tie (rule LU.b). Four ptap1 ties now sit on each side of the tail.
- The first drawing coupled 20 fF between OUTN and OUTP through 0.8 um collector straps 0.5 um apart, which cost about 30 MHz of bandwidth at tt. The straps became 0.6 um wide and 1.4 um apart, with each stub stopping at its own strap, and were later moved 4 um apart (see Redrawn tia and input_stage).

Follower clamp
--------------

- A DC photocurrent sweep of the channel to +1 mA at tt, 3.6 V and 105 C took Q3 to 2.04 V (scratch run before the clamp). F falls by Rf I, VFC rises as the photocurrent takes the follower sink's current over from Q3, and beyond about 550 uA the loop opens, X falls until Q2 saturates, Q3 turns off and VFC rises to VT. The follower clamp from VFC to F now holds Q3 near 1.45 V.
- The first clamp took its base from a diode-connected npn13G2 below VFC and 16 kOhm to GND. It held Q3 at 1.43 to 1.45 V at 105 C, but two base-emitter voltages that fall with temperature put it at 1.57 V at 27 C and 1.70 V at slow_cold with +1 mA of light. The base now sits below VFC by a drop that cancels the clamp's own Vbe drift.
- A clamp referred to a PTAT drop alone (22 kOhm carrying a PTAT current) fell below Q3's Vce at +250 uA at -40 C. It took 96 to 100 % of the follower current at +250 uA at slow_cold and fast_cold, which opens the TIA loop inside the overload range, and its base current through 22 kOhm raised the level to 1.51 to 1.55 V at 105 C. The drop is now 4.1 kOhm carrying the PTAT current plus the current of 17 kOhm to GND.
- With one VCAS for both TIAs, +1 mA of light pulled VCAS from 1.70 to about 1.1 V at slow_cold, and the replica's cascode reached 1.503 V of Vce at 3.6 V and -40 C. The replica now has its own cascode bias VCASR.
- The overload sweep in 5 uA steps lost its operating point at fast_cold, 3.6 V and -40 C near +365 uA, where the TIA saturates ("timestep too small" at the bias core's npn13G2 and a self-heating NaN). The sweep to +1 mA runs in 2 uA steps.
- The planted replica-dummy fault stopped applying after the VCASR change, because its context line named VCAS. The patch was updated.

Redrawn tia and input_stage
---------------------------

- The first full drawing of the folded tia failed DRC V1.c1 at 176 places. The sink's Via1 columns sat on the PCell's 0.16 um Metal1 strips once the 0.3 um Metal1 cover of each strip had been dropped. The cover is back.
- DRC M4.c1 failed at 20 places because the X riser had been narrowed to 0.6 um while its Via3 array was still sized for 1.0 um. The array was narrowed with it.
- The first folded tia raised IN from 9.6 to 14.1 fF and X from 28.4 to 40.1 fF (scratch extraction). The X strap covered the follower base strips beside their emitter pads (12.7 fF from X to F), and the IN strap was 1.2 um wide over a fully contacted Metal1 ring. The ring under IN is now contacted only where the rings across it meet it, the stubs are narrower, Rf lies along the channel and one riser takes X to the upper followers, which gives IN 10.7 fF and X 30.1 fF.
- A VT shield between the input_stage output straps at the old pitch put 16 fF on each output to VT, more than the 8.2 fF of coupling it removed (scratch extraction). The straps were spaced 4 um apart instead.
- Contacted ring lines in input_stage first added about 2.1 fF to each output (a 0.4 um line with no break under the OUTP riser), and Metal3 bridges put OUTP and OUTN 1.6 % apart because two bridges sat under the OUTN riser and none under the OUTP riser (scratch extractions). The line is now 0.26 um wide, bridged on Metal2, and broken alike under both risers, which leaves the outputs 0.35 % apart.
- Scratch ngspice runs of extracted netlists outside signoff stopped with "incomplete or empty netlist", because the PDK's OSDI models load only through signoff's own .spiceinit. A copy of that file with its osdi lines serves such runs.

Model testbench
---------------

- The first .noise of the input_stage block named its output nodes in upper case. ngspice matched them to no node, so the same analysis gave an integrated noise of zero in batch mode, and in the pipe session it stopped with "incomplete CKTunsetup()". The nodes of every noise command are now written in lower case.
- The first eye of the channel's response came out at -26.4 mV at tt (scratch run of the model testbench), because the comparator takes XF - X as its positive input (L0P is high for photocurrent into IN) and X - XF falls with the photocurrent. The eye is now taken from XF - X, which gives 26.2 mV at 20 uA peak to peak.
- The deck's title line named the error-and-noise model, and the session's check for ngspice errors, which looks for the word in every line of output, refused the deck at its first command, because ngspice echoes the title. The check now passes over the echoed title line, and the title names the noise and sensitivity model.

Mean-cancellation loop
----------------------

- The first mean_loop switched the transconductor's tail off with MEAN low. The switched-off pair left its mirror nodes with no defined current, and the channel's operating point failed to converge. The tail now stays on, and the discharge switch on the integrator takes the transconductor's output current.
- With a 1 um discharge switch the sink gate sat some tens of mV above ground while the transconductor drove its full current into the switch, so the loop kept some gain around the comparator's balance point with MEAN low. The testmode run at slow_cold then failed its fine threshold sweep, with VT alternating between 2.058 and 2.090 V and DOUTP - DOUTN changing sign 59 times. The switch is now w=20u in two fingers, and the same run meets the row (0.024 uA).
- The RSSI cascode amplifier first took IN's potential from INR, the replica's input. That gate left the channel's operating point unsolved at fast_cold in five of six scratch runs with the input perturbed by 1 mV, against none of six with the amplifier referred to IN through its own PMOS follower, which adds a few fF to IN. The amplifier is now referred to IN.
- A switch that held the RSSI cascode off with MEAN low left the copy's drain between two devices that were both off, with no current to define it. The ac testbench's operating point at tt then failed at 11 of 12 supply settings 0.7 mV apart (scratch runs of the tia configuration's deck), and the tia configuration failed its bandwidth row at tt. Without the switch the amplifier pulls the cascode on, the copy's drain follows it, and the same deck solves at 8 of 8 settings. RSSI still reads zero with MEAN low, because the copy's gate is at ground.
- The ac testbench lists every cell's schematic so that a configuration of one drawn cell gets the rest, and it did not list mean_loop. The tia and input_stage configurations therefore stopped with an unknown subcircuit once mean_loop was in the channel, which failed CI in 20 s. The testbench now includes mean_loop too.
- With the loop in the channel, gmin stepping from scratch became a matter of chance in the session testbenches. In scratch runs of the model testbench's operating point at tt, 9 of 21 settings of a standalone input 1 mV apart failed at a relative tolerance of 1e-4, against 3 of 21 without mean_loop and none without mean_loop and the follower clamp. ngspice reports a NaN in the self-heating of an npn13G2 in the bias core during the first Newton iterations of every attempt, and in a failed attempt the NaN reaches every node. A looser tolerance solves a different subset of the settings, and the solution moves by less than 1e-10 V between 1e-4 and 1e-3. The session now tries nine stepping attempts at tolerances from 1e-4 to 2e-3 before the slow supply ramps, and returns to 1e-4 after a looser success. A failed attempt costs about 50 s of CPU, and the model testbench at tt, which needed the fourth attempt for each of its seven analyses, took 20 minutes in the sign-off run of commit b0e2ecc. Each analysis now starts from the attempt that solved last, and the same testbench takes about 4 minutes with the same figures. The cause of the sensitivity to the tolerance was not found.
- The mean-mode overload testbench first stored its output at 4 ps with steps of up to 5 ps and interpolated output. The stored waveforms then held nonsense values of up to 22 V on the limiter outputs between valid stretches, so the sign-off run of commit b0e2ecc counted 117 to 128 errors and a Vce above 100 V at every corner. With the output at the same 5 ps as the largest step, the run at tt is error-free with a Vce of 1.396 V at 3.6 V and 105 C.
- ``make acquisition`` first ran both acquisition testbenches in one ``signoff sim``, whose folder is named after both, so the plot script, which reads each testbench's own folder, could not find them. The two testbenches now run side by side, each into its own folder.
- The acquisition with 500 uA peak-to-peak data from dark stopped at 1.59 us with timestep too small in an npn13G2 of the tia, at a relative tolerance of 1e-3 (``signoff sim records/receiver.toml acquisition_data_500`` on the files of commit d2a75f1 with the run shortened from 30 to 10 us). That deck now runs at 1e-4 and for 4 us, which is still longer than the 2.35 us worst DC acquisition.
- Starting every analysis at the attempt that solved last made a slow supply ramp the first try of mismatch sample 22 once a ramp had solved one of its operating points. When the ramp then failed, every stepping attempt followed, and the sample's mean testbench passed signoff's 30-minute limit in the CI run of commit 7c560cb, which failed the mean-mode threshold and RSSI mismatch rows. A ramp no longer becomes the first try, and the stepping attempts always come before the ramps. The CI run of commit 854a372 still lost the sample: its static threshold sweep with the loop held found no solution at any of the twelve attempts. The two rows that depend on it are open in the pending list, with the figures of the run in which the sample solved.

Operating points from scratch
-----------------------------

Every op and the first point of every dc sweep in the session testbenches starts from scratch, and the mean-mode work had left those analyses solving only on some of twelve stepping and ramp attempts. The failing cases were replayed alone in ngspice batch runs from the decks that ``signoff sim`` wrote at commit fe22690, one change at a time.

- Mismatch sample 22's test-mode read at tt (TEST high, TDAC 45, TRIM 16, MEAN low, no light) failed every stepping method and ngspice's transient op after "The temperature limiting function received NaN", also as the only op of a run, also with ``noopiter``, with gmin stepping skipped and with 20 gmin steps. It solved at the first Newton run with ``selft=0`` on every npn13G2 (a scratch copy of the kit's HBT model file) and with ``selft=0`` on the output_buffer pair alone, but not with it on the limiter_stage pairs alone or without the RSSI copy branch. DOUTP - DOUTN was -32 mV there, inside the buffer's linear range. Near balance each buffer device carries about 1.6 mA at 0.9 V with about 6.1 kK/W (Nx=2), so the pair's electrothermal loop gain is about 0.6 at tt (2 mV/K of Vbe, 62 mS of gm), and Newton from scratch drives the thermal nodes until the model's temperature leaves its range. The testbenches that decide at DC (testmode, trim, trim_temperature, mean, model) now set the channel's ``selfheat`` parameter to 0, which runs the limiter_stage and output_buffer pairs without self-heating. At the decision point both devices of a pair carry the same current and sit at the same temperature, so the threshold does not move, and every transient and plain deck keeps self-heating on.
- With the pairs isothermal, the testmode runs at tt and fast_cold and two of 30 trim samples still failed at TDAC 63 (and 59 and 49) with TEST high. In replays at fast_cold, each as the only op of a run, TDAC 0 with TEST high, TDAC 63 with TEST low, TDAC 31 and +3.7 uA of light with TEST low all solved at once, TDAC 62 needed ngspice's transient op, the channel without mean_loop needed true gmin stepping, and with ``selft=0`` on every npn13G2 gmin and source stepping still failed at TDAC 63. So a fresh op with the test DAC sourcing its large codes into IN is hard for ngspice apart from self-heating. A DC sweep of TEST from low to high, tried next, lost its continuation where the enable inverter switches (TEST near 1.6 V) and at fast_cold settled in a state whose VT alternated between 2.08 and 2.11 V from point to point. Each test-mode read is now a 300 ns transient whose operating point has TEST low, the DAC output parked, and in which TEST rises after 5 ns, as on a tester, so the time step follows the switching. In a replay at tt the DAC current at code 63 stayed within 0.15 % of its DC value from 300 ns to 2 us. The wafer-test LSB reads codes 0 and 63 the same way.
- In a DC decision the transconductor of mean_loop steers its whole tail to one side, and the other side's two mirrors carried no current, so their gates were defined by leakage alone. In the fast_cold replay at TDAC 63 the channel then failed ngspice's transient op as well, and with a keep-alive sink of about 1 uA on each side the transient op solved. The sinks stay, so that no node of the cell floats in either decision.
- The testmode run at tt then failed its first threshold sweep after the test-mode reads, with VT at 2.29 V over the whole sweep. A batch replay of the session's commands gave the same false state, and with a ``reset`` of the circuit and the sources set again before the sweep it gave VT at 2.0877 V, as a new ngspice process does. A fresh op is therefore not fresh inside a session: state left by the earlier analyses steers it. The session now resets the circuit before every analysis.
- Some states still failed from scratch in a new process too, each time at the same point: the dark coarse sweep with TRIM 17 at tt and at slow_cold, the fine sweep near the threshold at fast_cold, a read at fast_hot while the code and TEST switched together, and the RSSI sweep with MEAN high at tt. The replay of the tt sweep solved with nodesets taken from the op at TRIM 32, with every node or with the bias core's nodes alone. The session now reads every node of its first solution and restarts on the deck with those nodes as nodesets, so that each later op starts Newton from the channel's own bias, and a read now sets its code 5 ns in and raises TEST 20 ns in, as two separate events. The one fallback left is the same analysis in a new process at a relative tolerance of 1e-3, which changes Newton's path while the solution moves by less than 1e-10 V. The twelve tolerance, shunt and supply-ramp attempts are gone, and every command testbench prints how many analyses needed the fallback.
- With the test-mode reads as transients, the testmode runs at fast_hot and slow_hot stopped with timestep too small at the bias core's QA (or QCAS1) 0.6 to 1.2 ns after TEST began to rise, at TRIM 17, in the session and in a new process alike. In a replay at fast_hot the same read passed with gear integration alone and with a 50 ns edge alone, but failed with both, so the outcome was a matter of chance. With ``selft=0`` on QA and the eight QB devices of the PTAT core it passed in all four variants. QA rises by at most 0.25 K (about 36 uA at 0.6 V at fast_hot) and each QB by 0.03 K, so the core now runs without self-heating, with the rise beside the devices. A later read at fast_hot stopped the same way at the VCAS diode QCAS1 while TEST rose, and with that fixed another still stopped at QA 0.7 ns into the TEST edge. Its replay passed with gear integration, with the 5 ns edge and with a 100 ns edge, and failed with trapezoidal steps at both, so the session runs its transients with gear, as the PRBS testbenches do. The four VCAS and VCASR diodes rise by about 1 K, which moves VCAS by about 4 mV, and no figure sees that through the cascodes, so they run without self-heating too. Earlier, ``selft=0`` on the core alone had not cured the CML case above, which has its own cause.
- The CI run of commit b9e3190 lost the testmode figure at slow_cold, where the dark coarse sweep with TRIM 17 took 656 s. Its batch replay (the deck that run wrote, TRIM 17, 57 points) took 111 s, and each of its first nine points failed the continuation and every stepping method and was solved from scratch by ngspice's transient op. Over those points the RSSI copy's drain R0 took 1.34 to 1.45 V and the mirror node Q2 2.58 V, and from the tenth point on they sat at 0.89 and 1.25 V and the continuation held. With MEAN low the discharged integrator leaves the copy, its cascode and the RSSI mirror without current, so those nodes were set by leakage alone. With an ideal 1 uA sink on R0 the same sweep took 13 s and needed the transient op at its first point only. mean_loop now sinks about 1 uA from R0 through a switch on MEANB, which is off in mean mode so that it never reads as RSSI, and the testmode run at slow_cold then took 7 minutes with no fallback and met its row (0.0210 uA).
- The operating point with TRIM at 17 or below at slow_cold still failed Newton and every stepping method and was found by the transient op alone, in replays with TRIM 15, 16 and 17 (18, 24, 31, 32 and 33 solved), with self-heating off on every npn13G2 too, and with or without nodesets. Removing mean_loop, its feedforward resistors and capacitors, or the follower clamps, or putting an ideal 3 uA source for the trim DAC, each let it solve, so no single device carries the fault. The test-mode reads therefore start from TRIM 32, the session's first state, and step TRIM to its code 5 ns in, with the test DAC code. While the step stayed in the TRIM sources, the dc sweeps that followed the reads lost their continuation at every point (295 s for one sweep), so TRIM is held flat again after each read. The threshold sweeps at TRIM 17 still find their first point by the transient op, in about 12 s.
- With the RSSI copy kept alive, the nodesets that the session had taken from its first solution only slowed it down. In a batch replay of a trim sample's first op at tt the op took 5.1 s with them and 1.8 s without, and in the session 8.4 s against 1.4 s, both through ngspice's dynamic gmin stepping. The session now runs without nodesets. Two trim samples gave the same figures to the printed digit with and without them, and the testmode figure at slow_cold moved from 0.02101 to 0.02095 uA.
- Turning self-heating off moves figures a little, and the cure was checked at the worst corner of each affected row against a scratch copy with self-heating on in the bias core and VCAS diodes and, for test mode, on the CML pairs too (``signoff sim`` on the files of commit cd18d6a, one corner each). The comparator eye at slow_cold is 477.97 mV against 475.84 mV with self-heating, and the supply power 34.81 against 34.65 mW. At slow_hot, 3.6 V and 105 C the Vce rows read 1.1791, 1.4624 and 1.4685 V against 1.1767, 1.4605 and 1.4665 V, so the model without self-heating in the bias is about 2 mV pessimistic. The test-mode error at fast_hot is 0.0860 uA against 0.0834 uA with every device self-heating, and that run needed no fallback either, so after the fixes above the CML pairs' self-heating no longer decides whether a DC operating point is found. The DC testbenches keep the pairs isothermal, because their threshold does not depend on it and the 30 mismatch samples were not rerun with it on.
- The RSSI sweep at fast_cold (MEAN high, the loop closed, 5 uA steps) lost its continuation at its second point, and that point then failed from scratch in both tries. A batch replay failed the same way. With 1 uA steps the replay ran to 250 uA, the first point by the transient op, and with self-heating off on the tia, on input_stage or on the bias core alone it ran too, so again no single device decided it. The closed loop's gain through the comparator makes a 5 uA step too long for Newton, and the sweep now steps by 1 uA. The mean testbench at fast_cold then met its row (0.0403 of the allowed error) with no fallback.
- With these changes two runs of ``signoff sim signoff/receiver.toml trim --corner tt --samples 30 -j 3`` on the files of commit f401f95, about 18 minutes each, printed the same figures for every sample, the mean-mode threshold and RSSI error included, and no analysis of either needed the fallback. All 30 samples met the trim, test-mode, mean-mode threshold and RSSI rows. The two devices added to mean_loop move the fixed-seed mismatch draw of every device after them, so sample 1's RSSI error went from 0.871 to 0.976 of its allowance with its trim code and mean-mode threshold unchanged.

Mean-mode PRBS testbenches from the settled point
-------------------------------------------------

- The static sweep of the start calculation first stepped the light by 2 % of the peak-to-peak amplitude everywhere. At 500 uA pp that put prbs_mean_overload's start at +9.17 uA instead of +11.03 uA, because the integrator current turns over within about 2 uA of the DC balance. The sweep now steps by 0.25 uA within 8 uA of the mean and by 4 % of the amplitude beyond.
- At slow_cold the held channel's operating point at the mean was not unique. After the sweep up to 572 uA a fresh point at the mean found VT at 2.091 V against 2.084 V before, with the Q1 and Q2 instances of both TIAs about 0.36 K cooler and VTREF 7 mV higher, and the fallback failed too. The sweep down now runs in a session of its own, held at the first session's gate, and every analysis then solved at its first attempt. The cause was not found.
- Steps of 10 ps in the overload run read the largest Vce 3.5 to 4 mV low (1.3917 V against 1.3958 V at 5 ps, same start), so that run keeps 5 ps. prbs_mean runs at 10 ps, where the eye moved from 595.90 to 595.56 mV with no error.
- The records testbench mean_threshold_check stopped at once, because its ``tran`` read a ``tstop`` that was not a control-section parameter. It now declares it.
- The static calculation and the transients disagree about where the loop settles. At tt and 20 uA pp of plain PRBS7, loop-held transients (scratch runs of a copy of mean_threshold_check) put the zero of the integrator current at -0.011 uA from the midpoint, while the static calculation gives +0.328 uA (+0.406 uA for the start light), and with the loop free the sink drifts by -0.024 uA a period from the calculated start against -0.002 uA from the midpoint. Near equilibrium L2 is high for 64.03 to 64.07 of 127 bits with a mean of +2.1 to +2.4 mV, so the transconductor balances the mean of L2 rather than the time spent high and low that the calculation assumes. At 500 uA pp neither gives a settled point to trust (the sink drifts by about -0.7 uA a period from either start). The prbs_mean rows start from the calculation as planned, and this is open with the loop model, which must take the mean of L2 into account.
- The start calculation of prbs_mean_overload found no operating point at fast_hot, at the plain corner and at 3.6 V and 105 C, in the CI run of commit b9e3190, and ``signoff sim signoff/receiver.toml prbs_mean_overload --corner fast_hot`` on commit 0871538 failed the same way. It raised the light from dark to the mean in five steps with the loop closed (``dc ipd 0 252u 50.4u``). The dark point solved, and the point at 50.4 uA failed from the dark solution, in every stepping method and in ngspice's transient op, in the session and in the fallback alike. In the dark the sink carries no current and the comparator chain and the transconductor are steered to one side, so no device defines MINT and the sink gate, and with the loop closed their level is set only through the whole channel. The calculation now never closes the loop. With MINT and the gate held, and a testbench source that returns the sink's own current as light so that the TIA stays balanced, a sweep of the held voltage from 0.3 to 2.0 V gives the sink against its gate. A light sweep within 4 uA of the mean, at the gate that sinks the mean, then gives the residual light at which the integrator current is zero, and the loop is held where the sink takes the mean less that residual, which is the closed loop's own state. Both fast_hot runs then solved every analysis at the first try (0 of 9 analyses needed the fallback), with no error at DOUTP/DOUTN, 1.3794 V for mean_overload_vce and a start light of +11.772 uA (commits 185fee5 and a561bea). Against the closed-loop raise of commit 0871538, the start light of commit 4fb4527 moved by at most 0.003 uA (+10.96303 against +10.96120 uA at tt, +9.45771 against +9.45456 uA at tt, 3.6 V and 105 C, and +0.40745 against +0.40747 uA for prbs_mean at tt). Holding the gate where the sink takes exactly the mean, without the residual step, had moved the overload start by 0.32 uA at tt (commit 05fec3d) and by 0.56 uA at fast_hot (commit 61a76d7), for residuals of 0.12 and 0.13 uA, so the 500 uA start is sensitive to where the loop is held.
- With the loop held where it settles, the coarse static sweep of prbs_mean_overload at fast_cold then needed the fallback: the step from 272 to 292 uA, 40 uA into overload, failed from the point before and in every stepping method (commit 185fee5), while the run of commit 0871538, whose held gate agreed within 10 uV, had solved it, so a step that large into overload solves by chance. The coarse sweeps now step a quarter of their 4 % grid and keep the grid's points alone, so the static curve and the start do not move (+0.40745 uA for prbs_mean at tt). The same run then needed no fallback (0 of 9 analyses at fast_cold and at 3.6 V and 105 C, start +10.644 uA against +10.637 uA on commit 0871538).

Acquisition record with data
----------------------------

- The 20 uA pp acquisition record did not finish 10 us within 60 minutes. The PRBS7 period source was a repeated PWL that sets two breakpoints at every edge, and after each one ngspice cuts its next step to a tenth, which gave about 10 steps a bit at about 10 ms a step (scratch runs of 0.5 us). The acquisition testbenches now read the same period from a behavioural source with a table of time folded into one period, which sets no breakpoints, with steps of at most 50 ps. The 20 uA run then took 7.9 steps a bit and 2 h 18 min for 20 us of light (commit f17a872).
- The table source made the 500 uA run stop within 4 to 17 ns of light, because with 40 to 100 ps steps a single step took a whole 500 uA rise and Newton never recovered. A breakpoint at the start of each rise carried the run to 2.68 us (commit a245c52).
- The 500 uA acquisition from dark stops with timestep too small wherever its steps go. Until the sink has taken most of the mean, every one saturates Q1 and Q2 (X at 0.27 V), pulls VCAS from 1.58 to about 1.1 V and swings VT between 1.81 and 2.25 V. With a breakpoint at every edge and 25 ps steps, Q1 fails at the 2.5 ps step that starts the fall of a two-bit one, at 2.43 us (commit 77b59ce), with KLU and the sparse solver alike, and self-heating off, gmin of 1e-10 and trapezoidal integration each stopped it earlier. The cause is the TIA's saturation, which the follower clamp at F does not prevent, and the record stays open.
- The acquisition checkpoints kept reporting every mark up to 20 us after the 500 uA run had stopped, because the control loop resumed the stopped analysis at each mark. It now stops at the first mark that the run did not reach.
- A rerun of the 500 uA record emptied the folder of the run before, because ``signoff sim`` clears its output folder, so runs worth keeping are copied out first.
- The CI run of commit b9e3190 (46 minutes) lost four figures. The model testbench exited at every corner because the session, after restarting on the nodeset deck, held no results of its first op, and it now runs that op again in the new process (model at tt then met both rows). The testmode run at slow_cold passed signoff's 30-minute limit, because its dark sweeps with TRIM 17 found their first points only by ngspice's transient op and many later points fell back to stepping from scratch (656 s for one sweep). The RSSI sweep at fast_cold and the light raised to the mean at fast_hot, both with the loop closed, found no operating point in either try. A closed mean loop solved from scratch remains a hazard, and these rows are open in the pending list.
- The cause of the 500 uA stop is in the TIA. A DC sweep of the channel at tt (scratch run) is linear only to about +310 uA. There the follower clamp holds F near 0.43 V, Rf can carry no more, and the rest of the light leaves IN only through Q1's base, so Q1 and Q2 saturate with X at 0.30 V, Rc carries about 12.6 mA instead of 3.3 mA and VCAS falls from 1.58 to 1.07 V. The clamp's collectors sit on VFC, so it keeps Q3 inside the Vce limit but takes none of the light, and a clamp at X or a stiffer VCAS would still leave the excess in Q1's base.
- Moving the clamp's collectors to IN (and the replica's to INR, commits 62b17a2 and c73107c) took the excess out of IN. In the sweep to +1 mA X then stayed at or above 1.27 V and VCAS at 1.576 V, the 500 uA record ran past its old stop (halted at 4 us of light, X never below 0.90 V), and every row was met in single runs at tt and the worst corners. The four collectors add about 28 fF to IN, which cost 0.25 GHz of bandwidth (4.78 to 4.53 GHz at tt, 4.02 to 3.78 GHz at slow_hot) and raised the input noise from 0.330 to 0.337 uA at slow_hot. In the CI run of the merge, commit f24318d, however, three DC analyses that had solved without the change failed: the model testbench's second op at tt in both tries, the overload static sweep of prbs_mean_overload from 244 to 260 uA at fast_cold in both tries, and the four threshold sweeps of mismatch sample 22 needed the fallback. With the clamp on IN its base-collector junction is forward biased by about 0.36 V at rest (CLB 1.18 V, IN 0.823 V at tt), a second path between F and IN that Newton has to settle. The change was backed out to keep the operating points solving at the first try, and the clamp on IN, with its convergence, is left to the work on mean mode to 1 mA peak to peak, which needs a negative-side path at IN as well.

Testbench run time
------------------

The CI run of commit b9e3190 took 49 minutes against the aim of 30. The PRBS testbenches of the receiver configuration, with dacs and soa, took 6073 s of one core over their corners, and prbs_mean_overload alone 1796 s although both of its fast_hot runs stopped early.

- The transients of prbs, prbs_overload and prbs_ripple took steps of at most 5 ps. At 10 ps prbs at tt takes 7858 steps instead of 12924, and reads the eye at 598.18 mV against 598.50 mV at 5 ps and 598.70 mV at 2.5 ps, with the same errors and power (scratch runs of the deck of commit 0871538). At 20 ps it still takes 7039 steps, because the truncation error sets most of them, so the three decks now run at 10 ps, as prbs_mean already did. prbs_mean_overload keeps 5 ps, because at 10 ps without interpolated output its largest Vce at tt read 3.2 mV low (1.3906 against 1.3938 V, scratch run), which agrees with the 10 ps run in the section above. soa keeps 5 ps for its Vce scan as well.
- The rows of prbs_overload, prbs_ripple, prbs_mean and prbs_mean_5ua count errors in PRBS7 and name no number of periods, so these testbenches now judge one period of 127 bits after the same 24 lead-in bits, which holds every bit and run length of PRBS7. prbs keeps the two periods that its rows name. The channel is still settling during the first period. Over the first period alone, the comparator eye of the earlier runs at tt is 600.46 mV for prbs against 598.50 mV over both, and 616.61 mV for prbs_overload against 612.74 mV, so the eyes of one-period runs read 2 to 5 mV higher, and no row judges them. prbs_mean_overload keeps two periods, because its largest Vce came in the second (1.3931 V against 1.3884 V in the first at tt, and 1.4188 against 1.4138 V at slow_hot, both at 3.6 V and 105 C).
- The sink drift of a mean-mode run now compares the mean sink current over the period from bit 4 with that over the last whole period of the run, and scales the difference to one period. In a one-period run the two windows lie 26 bits apart. At tt and 20 uA pp it gives -0.0194 uA against -0.0231 uA between the two periods of the earlier run, because the drift is larger later in the run.
- The start calculation no longer raises the light with the loop closed (section Mean-mode PRBS testbenches from the settled point), and its second session no longer repeats that raise. At 5 uA pp the fine static sweep already covers the whole span on the grid of the coarse sweeps, whose points the merge then dropped, so those sweeps and the second session are left out, and the start does not move.
- With KLU in place of the default sparse solver, the prbs_mean_overload transient at tt took 128 s instead of 143 s side by side, and dacs at fast_hot took 54 s against 189 s in a run at another time, with the same figures. But the first operating point of soa at slow_hot, the operating point of the prbs_mean_overload transient at slow_hot and that of dacs at slow_hot and at fast_cold failed in every stepping method, with singular matrices reported at nodes of several cells (files of commits 05fec3d, dec3e31 and 0a900f4). Every testbench keeps the sparse solver.
- In dacs, 32 of the 64 code steps need dynamic gmin stepping, at tt and at fast_hot alike. The count stayed at 32 with ``selfheat=0`` on the channel and with ``itl2`` at 200, and was 33 with the codes in Gray order, so a step of one bit needs it too (scratch runs at tt). The cause was not found, and the testbench is unchanged.

The table gives the core seconds of ``signoff sim signoff/receiver.toml BENCH --corner CORNER -j 1`` on the files of commit 0871538 (before) and of commit 185fee5 (after), each pair run side by side on a loaded machine so that both saw the same load. A prbs_mean_overload run covers the corner and the same corner at 3.6 V and 105 C. Every row kept its errors at zero. dacs and soa are unchanged.

==================  =========  ======  =====
Testbench           Corner     Before  After
==================  =========  ======  =====
prbs                tt         103     83
prbs                slow_cold  109     73
prbs_overload       tt         114     60
prbs_overload       slow_cold  137     55
prbs_ripple         tt         102     47
prbs_ripple         slow_cold  118     47
prbs_mean           tt         197     148
prbs_mean           slow_cold  219     152
prbs_mean_5ua       tt         175     108
prbs_mean_5ua       slow_cold  180     94
prbs_mean_overload  tt         451     433
prbs_mean_overload  slow_hot   391     361
==================  =========  ======  =====

Scaled by these ratios, the 6073 s of the CI run would fall to about 4800 s, with both fast_hot runs of prbs_mean_overload now complete, which is a fifth less and well short of the half that was aimed at. prbs keeps the two periods that its rows name, prbs_mean_overload keeps two periods and 5 ps for its Vce, and neither KLU nor a cure for the gmin stepping in dacs could be kept.

