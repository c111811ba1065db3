Design review
=============

The plan was reviewed before design work began, and again later from the requirements and the plan alone. Each row below is a fault that could be shown with a concrete case, the fix taken into the design, and the bench or test that now covers it. No limit of the specification was eased for any of them.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The TIA output was taken at the follower emitter F, one Vbe above ground. The input_stage emitters then sit near 45 mV, no tail current source works, and the comparator fails at every corner.
     - blocking
     - X is the collector of the cascode Q2, at 2 Vbe, and drives input_stage. F drives only Rf.
     - prbs and soa benches at every corner they run; DC node table in the datasheet
   * - R2
     - With a 0.21 V drop across Rc the loop gain is 6.4 at every corner and the bandwidth 2.6 to 3.2 GHz, below the bandwidth limit everywhere.
     - blocking
     - PTAT drop of 0.34 V at 27 C with Rc near 100 Ohm, so the loop gain is about 10. VT rises to 1.94 V typical.
     - ac bench at every corner; soa and startup benches
   * - R3
     - Twelve Q1 instances add about 0.1 pF that the input capacitance budget left out, so C_T is 0.36 pF and a single pole gives 2.9 GHz at slow_hot.
     - serious
     - C_T and the Personick current restated from simulated figures; the second pole at X is placed near 6 GHz for a loop Q near 0.7.
     - ac and stability benches (fast_cold in particular); Personick calculation in the datasheet
   * - R4
     - input_stage draws its XF-side base current through the reference filter. Through 1 kOhm at slow_hot that is 1.7 to 2.3 uA input-referred, growing as T squared, which the PTAT trim does not follow.
     - serious
     - Filter resistor near 100 Ohm with 16 pF (corner near 100 MHz), so the term stays below 0.2 uA.
     - testmode bench at every corner; noise and trim benches
   * - R5
     - A sample with a +4.2 uA threshold reads low across the test range, moves TRIM to 16, toggles near +1.0 uA, and a formula anchored to code 32 returns 27 instead of 11.
     - serious
     - TRIM_new = TRIM_read - round(I_th / LSB_trim). The second read moves TRIM 16 codes down when every read is low and up when every read is high. A clamp is a failure.
     - trim script tests at +4.5 and -4.5 uA with known answers; trim bench
   * - R6
     - The test DAC LSB follows the rppd sheet spread (about 10 %), so a bcs die at 105 C with a 2 uA threshold is predicted about 0.33 uA off.
     - serious
     - The tester measures the test DAC full scale once at wafer test and the trim script uses that LSB.
     - testmode bench, thresholds moved to about +3 and -3 uA by TRIM, at every corner
   * - R7
     - The offset estimate left out the area spread's effect on re, so sigma is about 1.6 uA input-referred rather than 1.35 uA, and about 2 % of dies need a second read.
     - minor
     - Sigma restated; the second read is part of the trim procedure.
     - trim bench over 30 mismatch samples; trim script tests of R5
   * - R8
     - The photodiode's 20 Ohm series resistance adds about 108 nA rms over 3.5 GHz and was missing from the noise budget.
     - minor
     - Added to the budget and to the photodiode model of every bench.
     - noise bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The test DAC is PTAT, but the LSB measured at wafer test was used unchanged at any later read. An LSB of 0.12 uA measured at 27 C, read at 105 C on a die with a 3.0 uA threshold, is really 0.151 uA, so the prediction is 0.6 uA low. A testmode bench that measures the LSB at its own corner's temperature never shows this.
     - serious
     - The measured LSB is stored with its measurement temperature, and the trim script scales it by the ratio of absolute temperatures at every read. The testmode bench measures the LSB at 27 C on the same process corner and predicts at the corner's own temperature.
     - trim script test of that case; testmode bench at the hot and cold corners
   * - S2
     - Transimpedance, bandwidth and input noise are binding on the extracted netlist, but the only sign-off configuration is of kind models, which never extracts. About 30 % of added wiring capacitance on X would take slow_hot below the bandwidth limit while the schematic row still passes.
     - serious
     - A configuration of kind analog for the drawn tia and input_stage, holding transimpedance, bandwidth, input_noise and noise_density on the extracted netlist at all five corners with the same limits.
     - tia.toml and input_stage.toml (kind analog: DRC, LVS, extraction, and the channel's bandwidth with that cell extracted, at all five corners); receiver.toml simulates every row with both cells extracted

Review of the first cut
-----------------------

The first cut was read cell by cell and run on cases chosen by the reviewer, and the plan's new parts (photodiode bias, overload, layout, model) were reviewed from the requirements, the plan and the first cut alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - With the photodiode cathode on VCC, ripple drives 2 pi f C_pd v into IN, and above the reference filter corner the replica no longer cancels it. 50 mVpp of VCC ripple at 1.1 GHz gave 145 comparator errors and 95 DOUTP/DOUTN errors in 254 bits at tt (prbs_ripple bench on the first cut's photodiode connection, scratch run).
     - serious
     - The VPD pin: VCC through 1 kOhm of rppd and 29 pF of MIM (corner near 5 MHz) feeds the photodiode cathode and the replica's dummy. VT needed no more decoupling.
     - prbs_ripple bench (50 mVpp at 1.1 GHz, errors at DOUTP/DOUTN) as an own row at every corner; ``make psrr`` records the input-referred current per volt from 1 MHz to 5 GHz
   * - R10
     - The test-mode row ran without mismatch and moved the threshold with TRIM, so a die's own test DAC zero and LSB (about 12 % spread between samples) were never part of a prediction.
     - serious
     - The trim bench follows the production flow on each sample: the wafer-test LSB of that die, the test-mode read with that LSB, then the trim.
     - trim bench, test-mode error of each of the 30 samples as an own row (at most 0.3 uA)
   * - R11
     - A positive photocurrent I lowers F by Rf I and raises Q3's Vce by the same amount. With Q3's collectors on VT the overload sweep reaches 1.63 V at fast_hot, 3.6 V and 105 C (soa bench, scratch run with the follower rail shorted to VT).
     - serious
     - Q3's collectors sit on VFC, about 190 Ohm of rppd below VT decoupled by 1.9 pF of MIM, one rail a TIA. The PTAT follower current drops 0.28 V there at 27 C.
     - soa bench, DC sweep from -250 to +250 uA at 3.6 V and 105 C, own row; prbs_overload bench at +-250 uA, own row at every corner
   * - R12
     - Rf drawn from the F strap makes F and FB one net where the schematic has two, so LVS fails, and joining them in the schematic would turn the stability probe into a loop of voltage sources.
     - serious
     - FB is its own pin beside F in the tia layout.
     - LVS of tia.toml; the planted layout fault draws exactly this slip and LVS catches it; stability bench on the extracted tia
   * - R13
     - The eye at the limiter output mixes the input eye with the limiter's own swing, so a model that takes its eye closure there moves its sensitivity by about 36 %.
     - minor
     - The model takes its closure from the vertical eye of X - XF over 20 uA times the transimpedance, computed from the channel's own response at the harmonics of one PRBS7 period.
     - model bench at every corner (eye closure 0.999 to 1.004); the model's eye tests against a time-step run of a first-order response; ``make ber``
   * - R14
     - Q1's and the follower's currents are PTAT over rppd, so each TIA carries about 6.7 mA at fast_hot, a third more than at tt, where the metal limits are tightest.
     - minor
     - VT, GND, VFC and F straps and Rc's contacts drawn for the fast_hot currents against the SG13G2 Process Specification, section Maximum Current Densities.
     - current-density tables of both drawn cells in the datasheet

Review of the drawn core and of the mean-cancellation plan
----------------------------------------------------------

The drawn tia and input_stage were read from their scripts, built, extracted with capacitance only and once with wire resistance, and run on cases chosen by the reviewer. The plan's new parts (the mean-cancellation mode, the photocurrent monitor, more drawn cells and the four-channel array) were then reviewed from the requirements, the plan, the as-built datasheet and the netlists alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - IN ran as 0.3 um of Metal1 for 81 um under the twelve Q1 bases, fed from one end, about 12 Ohm effective and more than the Q1s' own rb + re. A ladder of that strap added to the extracted tia raised the integrated noise at tt from 0.272 to 0.288 uA, and the capacitance-only extraction shows none of it.
     - serious
     - Q1 folded into two rows of six whose bases face one channel, with IN on 1 um of Metal2 fed at its centre and two Via1 onto every base.
     - ``make strap-resistance`` (tia extracted with wire resistance, which Magic leaves blind to the npn13G2 terminals) and a hand ladder of the drawn straps in scratch runs, both in the datasheet: 0.4 % more noise at tt against 5.2 % for the old drawing
   * - R16
     - The follower sink's current entered the far end of the Metal3 strap that also returns the Q1 emitters, which spread the emitters by 5.8 mV at tt and 7.9 mV at fast_hot and took about 6 % off the loop gain.
     - minor
     - The sink returns to the GND pin on its own Metal3 strap, and each Q1 row's emitter strap on Metal3 and Metal4 is fed at its centre by two risers to the GND pin.
     - the hand ladder above (emitter spread 0.40 mV at tt and 0.66 mV at fast_hot); ac bench at every corner
   * - R17
     - None of tia's 36 npn13G2 rings was contacted, and the nearest substrate tie was 62 um from the farthest transistor, so substrate bounce above the reference filter corner reached IN uncancelled (about 1.4 uA for 10 mV at 2.5 GHz). The extraction ties every substrate terminal to an ideal ground and the kit's latch-up rules count an uncontacted ring as a tie, so no check showed it.
     - serious
     - Every ring line carries Metal1 and a row of contacts to GND, in tia and in input_stage, which had the same fault (26 um).
     - the largest distance from an emitter window to a substrate contact, stated in the datasheet's layout notes (2.9 um in tia, 3.1 um in input_stage); the kit's DRC in tia.toml and input_stage.toml
   * - R18
     - OUTP and OUTN of input_stage ran 1.4 um apart over 93 um with 8.2 fF between them, a quarter of each output's wiring and doubled for a differential signal, and the stage sat at 9.3 to 9.7 GHz at the slow corners.
     - minor
     - The collector straps of each row are 4 um apart (3.8 fF of coupling). A VT shield at the old pitch was tried and added more load to VT than it removed.
     - the extracted coupling in the datasheet; comparator eye at every corner in receiver.toml; bandwidth in input_stage.toml
   * - R19
     - A mean loop that senses L0P - L0N settles the decision where L0 equals the first limiter's offset. The limiter pair's 5.7 mV sigma is about 0.8 uA at the input, so about half of all dies would miss 0.5 uA, and no trim code moves it.
     - serious
     - The transconductor senses L2P - L2N, through an rppd resistor from each limiter output, so every comparator offset lies inside the loop.
     - row mean_threshold over the 30 trimmed mismatch samples with limiter and transconductor mismatch drawn
   * - R20
     - A sink sized for 10 uA carries only 106 to 132 uA at IN's lowest voltage, so at 500 uA pp the TIA takes up to +370 uA, and a plain 1/10 copy of a sink in triode reads 35 % high at 250 uA.
     - blocking
     - The sink (w=5u l=1u in two fingers) carries 260 uA at the lowest IN with its gate below VCC - 0.5 V at 3.0 V. The RSSI copy's drain is held at IN by a cascode that an amplifier drives, into a cascoded 10:1 PMOS mirror. The plan referred the amplifier to INR. It is referred to IN through a PMOS follower instead, because the gate on INR left the channel's operating point unsolved at fast_cold, and the follower adds a few fF to IN.
     - rows rssi_error and rssi_error_mismatch from 5 to 250 uA, and mean_overload_errors
   * - R21
     - Unipolar light with MEAN low, at start-up and during an acquisition reaches the TIA whole. A DC sweep to +1 mA took Q3 to 2.04 to 2.06 V at 3.6 V.
     - serious
     - A follower clamp from VFC to F keeps Q3 conducting, with its base below VFC by a drop that cancels the clamp's own Vbe drift, and the replica has its own cascode bias VCASR.
     - rows overload_vce (-250 uA to +1 mA with MEAN low and high), transient_vce (start-up with light, acquisition and MEAN falling) and mean_overload_vce
   * - R22
     - In the four-channel array an aggressor's IN couples through 10 fF and the bond wires at about -30 dB, short of -35 dB.
     - serious
     - A GND pad and bond wire between neighbouring IN pads, with at most 3 fF and a coupling of 0.08.
     - open, because the array is not built yet (signoff/pending, receiver_array)
   * - R23
     - The mean-mode transients, their Vce scans and acquisition with data would take the CI run well past 30 minutes on 8 cores.
     - serious
     - Mean-mode transients start with the light at its mean, the mean-mode overload and its Vce scan share one run, acquisition runs in CI as a DC light step with coarse time steps, and acquisition with data is the record ``make acquisition``.
     - the CI wall time given with each landing

Review of the mean-cancellation mode as built
---------------------------------------------

The landed channel with mean_loop, the follower clamp and their testbenches was read from the project and worked through by arithmetic, and failing operating points were replayed from the decks that the sign-off run wrote.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Mismatch sample 22's test-mode op at tt (TEST high, TDAC 45, TRIM 16, MEAN low, no light) failed every stepping method after a self-heating NaN, and solved with ``selft=0`` on the six CML devices. The session's twelve attempts cost about 50 s each, lost the sample in CI and took CI to 46 minutes.
     - serious
     - Three causes, each found in replays (Design failures, section Operating points from scratch). The output_buffer pair near balance has an electrothermal loop gain of about 0.6, so the DC testbenches run the CML pairs without self-heating, which leaves the threshold where it is because both devices of a pair sit at the same temperature there. A fresh op with the test DAC sourcing its large codes failed apart from self-heating, so each test-mode read raises TEST in a transient from the parked DAC. State left by earlier analyses steered later ops into false states, so the session resets the circuit before each analysis. With MEAN low the RSSI copy carried no current and its nodes floated, which broke the continuation of dc sweeps, so a switched keep-alive of about 1 uA holds it on while MEAN is low. Reads start from TRIM 32 and step TRIM with the code, and the closed-loop RSSI sweep steps by 1 uA. One fallback, a new ngspice process, is left.
     - the fallback count that every command testbench prints, zero in the CI run; the trim testbench, which also runs each trimmed sample in mean mode, run twice at tt with 30 samples
   * - R25
     - The loop balances time high against time low, so a mark density off by dm moves the threshold by about 4.4 to 6.3 dm Ipp, and scrambled data over a loop time constant of 0.2 to 0.5 us wanders by about 5 % of Ipp.
     - serious
     - A loop model and a slower tracking gear after acquisition.
     - open, with the tracking gear and the loop model, which are not built yet
   * - R26
     - Within a run of identical bits the integrator takes the whole tail, 0.037 uA of sink current a bit at 10 uA, so a run of 31 at 5 uA pp moves the threshold by about 23 % of the half amplitude.
     - serious
     - Less integrator current while tracking.
     - open, with the tracking gear
   * - R27
     - With data the integrator takes only the duty imbalance, so acquisition with data is several times slower than the DC step that the acquisition row measures.
     - serious
     - Acquisition with data measured to the data's own settled point.
     - ``make acquisition`` at 20 and 500 uA pp for 20 us, in the datasheet
   * - R28
     - prbs_mean and prbs_mean_overload started with the light at its mean, where the operating point puts the sink at the DC balance, so their eyes equalled the balanced eyes and the rows could only catch a DC fault.
     - misleading
     - Each mean-mode PRBS testbench computes its own start at its corner: a static sweep with the loop held gives the settled threshold for plain PRBS7 at that amplitude, and the operating-point light is offset by it (+0.41 uA at tt and 20 uA pp, +11.0 uA at 500 uA pp). prbs_mean also runs at 5 uA pp. Loop-held transients at tt settle near the midpoint instead, about 0.4 uA from the calculation, because the transconductor balances the mean of L2 and not the time spent high and low. That is open with the loop model (Design failures, section Mean-mode PRBS testbenches from the settled point).
     - rows mean_errors, mean_errors_5ua, mean_overload_errors and mean_overload_vce at every corner they name
   * - R29
     - The transconductor's LV NMOS tail had its drain on the pair's common source, which a scratch operating point puts at 0.95 to 0.97 V at tt and fast_hot (the review estimated 1.3 V).
     - minor
     - An HV cascode on VCAS above the LV tail, as in the cell's bias branches. The LV drain sits at 0.49 V at fast_hot and 0.58 V at tt.
     - the device-voltage table in the datasheet (DC operating point at tt and fast_hot)
