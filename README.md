# perlanephotoreceiver

perlanephotoreceiver is a 5 Gb/s NRZ optical receiver channel for IHP SG13G2, for fibre-isolated links in automotive and industrial controllers. It receives 20 uA peak-to-peak photocurrent with the decision threshold trimmed to within 0.5 uA of zero input current. A common-emitter npn13G2 TIA with its collector current at the Personick optimum feeds a bipolar CML limiting comparator whose reference comes from a filtered replica TIA. A pin-set trim DAC cancels the offset, a pin-set test DAC lets a production tester find the threshold without light, and a CML buffer drives the CDR. With MEAN high, a mean-cancellation loop sinks the mean photocurrent at IN, so that unipolar light from an on-off transmitter is received, and a tenth of the sunk current leaves the RSSI pin as a photocurrent monitor.

```
          VCC 3.0 to 3.6 V
           |
   bias ---+--- regulator --- VT (about 2.1 V, every bipolar block)
    PTAT currents, VCAS, VT reference, DAC references
   VCC -- 1 kOhm / 29 pF -- VPD (photodiode cathode, replica dummy)

 photodiode -- IN --+-- tia ---------- X ---+
                    |                       +-- input_stage -- limiter_stage -- limiter_stage -- output_buffer -- DOUTP/DOUTN
   test DAC --------+                       |                                                         (CDR, 150 fF across)
   trim DAC -- INR -- tia (replica) -- XR -- 100 Ohm / 16 pF -- XF
   mean_loop: L2P/L2N -- transconductor -- integrator -- sink at IN (MEAN high); sink copy / 10 -- RSSI
```

The cells are hand-written SPICE subcircuits in netlist/, one a file: bias, regulator, tia (signal and replica), input_stage, limiter_stage (twice), output_buffer, current_dac (test and trim) and mean_loop, tied together by the top cell receiver in netlist/receiver.spice. tia and input_stage are also drawn, by one KLayout script each in layout/, and every testbench simulates them from their extracted layouts. The error-and-noise model (perlane/model.py) sums the TIA's noise sources, the replica's and the comparator's, with parameters that its testbench simulates from the same netlist at each corner, and gives the BER against photocurrent. The datasheet is doc/datasheet.rst, the design review doc/design_review.rst, and the failures met while designing doc/failures.rst.

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit 294bc89 (`signoff run signoff/receiver.toml`), with tia and input_stage extracted and the other cells on the schematic with estimated wire loads. The model rows come from the error-and-noise model, whose parameters the model testbench simulates from the same netlist at each corner. The worst corner of the five is given. The rows from the supply ripple on are the project's own.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| Transimpedance X - XF | 59 to 65 dBOhm | 61.5 to 63.0 dBOhm | fast_cold, slow_cold |
| Bandwidth | at least 3.5 GHz | 4.02 GHz | slow_hot |
| Input noise, 1 MHz to 3.5 GHz | at most 0.7 uA rms | 0.330 uA | slow_hot |
| Noise density (stretch) | at most 7.5 pA/rtHz | 5.58 pA/rtHz | slow_hot |
| PRBS7 errors at the comparator, 20 uA pp | 0 | 0 | every corner |
| Comparator vertical eye | at least 100 mV | 478 mV | slow_cold |
| PRBS7 errors at DOUTP/DOUTN | 0 | 0 | every corner |
| Power at 3.3 V, 27 C | at most 75 mW | 54.3 mW | tt |
| Threshold after trim, 30 mismatch samples | within 0.5 uA | -0.208 to +0.136 uA | tt |
| Offset sigma before trim (stretch) | at most 0.8 uA | 2.17 uA, missed | tt |
| Test-mode threshold error | at most 0.3 uA | 0.086 uA | fast_hot |
| Test DAC largest step | at most 0.2 uA | 0.172 uA | fast_hot |
| Trim DAC largest step | at most 0.4 uA | 0.286 uA | fast_hot |
| Trim DAC range | at least 4 uA | 4.22 uA | slow_cold |
| Largest npn13G2 Vce at 3.6 V, 105 C | at most 1.5 V | 1.181 V | tt |
| TIA loop phase margin | at least 45 deg | 64.9 deg | fast_cold |
| Regulator phase margin | at least 45 deg | 64.7 deg | tt |
| Start-up settling | at most 10 us | 1.06 us | slow_cold |
| Model noise against .noise (model) | within 15 % | 2.06 % | slow_cold |
| Sensitivity at BER 1e-12, threshold 0.5 uA off zero (model) | at most 20 uA pp | 5.62 uA pp | slow_hot |
| PRBS7 errors with 50 mVpp VCC ripple at 1.1 GHz | 0 | 0 | every corner |
| PRBS7 errors at +-250 uA | 0 | 0 | every corner |
| Largest Vce over DC sweeps from -250 uA to +1 mA, MEAN low and high, 3.6 V, 105 C | at most 1.5 V | 1.462 V | slow_hot |
| Largest Vce through start-up with 1 mA of light, an acquisition and MEAN falling, 3.6 V, 105 C | at most 1.5 V | 1.469 V | slow_hot |
| Test-mode error of each mismatch sample, own wafer-test LSB | at most 0.3 uA | 0.094 uA | tt |
| Mean mode, unipolar PRBS7 0 to 20 uA, errors at DOUTP/DOUTN | 0 | 0 | every corner |
| Mean mode, unipolar PRBS7 0 to 5 uA, errors at DOUTP/DOUTN | 0 | 0 | every corner |
| Mean mode, unipolar PRBS7 0 to 500 uA, errors at DOUTP/DOUTN | 0 | 0 | every corner |
| Mean mode, 0 to 500 uA, largest Vce at 3.6 V, 105 C | at most 1.5 V | 1.419 V | slow_hot |
| Mean mode threshold minus mean photocurrent, 30 trimmed samples | within 0.5 uA | -0.309 to +0.218 uA | tt |
| Mean mode input noise, sink at 10 uA | at most 0.7 uA rms | 0.338 uA | slow_hot |
| Acquisition of a 10 uA and a 250 uA DC light step | at most 5 us | 2.53 us | slow_cold |
| Mean loop phase margin | at least 45 deg | 73.2 deg | fast_hot |
| RSSI error from 5 to 250 uA, part of 5 % + 0.1 uA | at most 1 | 0.066 | slow_cold |
| RSSI error, 30 trimmed samples | at most 1 | 0.976 | tt |

That run took 1055 s on 8 cores, and none of its 1250 session analyses needed the fallback.

The rows of the 30 trimmed mismatch samples follow the production trim of the datasheet (section Test mode and trim): the test-mode read and the trim at 27 C and a VCC of 3.3 V, with the die's own wafer-test LSB. Without that LSB the trim script gives the same trim code, but its threshold_ua is not held to the specification's 0.3 uA of the test-mode row.

The drawn cells are signed off on their own by `signoff run signoff/tia.toml` and `signoff run signoff/input_stage.toml`, each SIGNOFF PASS at commit 29da210: zero DRC errors, an LVS match, and the channel's bandwidth with that cell extracted at all five corners.

The list of what is still open, with reasons, is signoff/pending. It holds the stretch row offset_sigma, which is missed, the cells and the array that are not built or drawn yet, and the 500 uA pp acquisition record.

The records too long for CI are make targets whose results the datasheet keeps with their runs: `make ber` (BER against photocurrent at the five corners from the model, run at commit 3be5eae), `make trim-temperature` (the threshold of the 30 mismatch samples trimmed at 27 C and 3.3 V, at -40 and 105 C and 3.3 V, run on the files of commit f124e03; it does not sweep the supply), `make psrr` (supply rejection, run at commit 3be5eae), `make strap-resistance` (the noise with tia extracted with wire resistance beside the capacitance-only run, on the files of commit b0e2ecc), `make rssi` (the RSSI transfer at the five corners, on the files of commit b0e2ecc) and `make acquisition` (mean mode from dark to PRBS7 data at 20 and 500 uA pp at tt: at 20 uA pp the sink settles in 1.20 us on commit f17a872, and the 500 uA pp run stops at 2.38 us of light because Q1 and Q2 saturate, which stays open in signoff/pending).

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice with the IHP SG13G2 PDK under `$PDK_ROOT` (the PDK's OSDI models are loaded by `signoff`).
- KLayout, Magic and netgen, which `signoff` runs for DRC, extraction and LVS of the drawn cells.
- Python 3 with the packages in requirements.txt (numpy, scipy, pytest, klayout), which `make` installs. The layout scripts use the klayout module and the PDK's own PCell library under `$PDK_ROOT`.

## Use

On a fresh machine each of these two commands does its own set-up.

```
make prbs     # the main job: the PRBS testbench at tt, with errors, eye and power
make test     # pytest, then signoff run on every configuration in signoff/
```

`make BENCH CORNER=name` runs one testbench at one corner (ac, noise, prbs, prbs_ripple, prbs_overload, soa, dacs, testmode, trim, model, stability, startup, prbs_mean, prbs_mean_5ua, prbs_mean_overload, noise_mean, acquisition_step, mean_stability, mean), `make layout` draws tia and input_stage into build/layout/, `make build` checks the configuration and the generated PRBS include, `make crossings` runs the testbenches at the corner crossings recorded in the datasheet, `make psrr` records the supply rejection at the five corners, `make ber` the model's BER curves at the five corners, `make trim-temperature` the trimmed threshold of the 30 mismatch samples at -40 and 105 C and 3.3 V, `make strap-resistance` the noise with tia's wire resistance, `make rssi` the RSSI transfer, `make acquisition` the mean-mode acquisition with data, and `make plots` redraws the datasheet plots from the tt runs and the layouts. `.ci/run` runs `make test` on every landing.

## Layout of the tree

| Folder | Contents |
|---|---|
| netlist/ | the cells and the top cell |
| layout/ | the layout scripts of tia and input_stage |
| benches/ | ngspice testbenches, the command testbenches for test mode, trim, trim over temperature and the model with their shared ngspice session, the generated PRBS7 source |
| perlane/ | error-and-noise model, trim script, PRBS7 generator, PRBS error and eye counter, Vce scan |
| signoff/ | the sign-off configurations of the receiver and of both drawn cells, their locked limits and the pending list |
| crossings/ | the configuration of the extra corner crossings, run outside CI |
| records/ | the configurations of the records too long for CI (supply rejection, BER, trim over temperature, acquisition with data, the mean-mode threshold from a transient, tia with wire resistance) |
| tests/ | pytest tests, their inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | datasheet, design review, failures, plots |
