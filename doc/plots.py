"""Datasheet plots from the tt runs of the ac, noise, prbs and dacs testbenches (make plots), the
records at every corner: supply rejection (make psrr) and BER (make ber), the RSSI transfer at every
corner (make rssi) and the acquisition with data at tt (make acquisition)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from perlane import acquisition as acquisition_record
from perlane import meanloop, model
from perlane.eye import decide, read_info, read_wave
from perlane.prbs import PERIOD, prbs7

RUNS = Path("build/signoff")
FIGURES = Path("doc/figures")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def run_folder(bench, corner="tt", config="receiver"):
    folder = RUNS / f"{config}.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: no {bench} run at {corner} in {folder}; run make {bench} first")
    return folder


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(names):
        raise SystemExit(f"plots: {path} has {len(names)} names but {rows.shape[1]} columns")
    return dict(zip(names, rows.T))


def transimpedance():
    data = read_columns(run_folder("ac") / "ac_zt.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(data["frequency"], data["zt"])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("X - XF over photocurrent (dBOhm)")
    axes.set_ylim(40, 70)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "transimpedance_tt.png", dpi=100)


def noise_density():
    data = read_columns(run_folder("noise") / "noise_density.txt")
    parameters = model.Parameters.load(run_folder("model") / "model_parameters.json")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(data["frequency"], data["inoise_spectrum"] * 1e12, label=".noise, X - XF")
    axes.semilogx(data["frequency"], np.sqrt(model.density(parameters, data["frequency"])) * 1e12, "--",
                  label="model, to the first comparator stage")
    axes.legend(fontsize=7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "noise_density_tt.png", dpi=100)


def eye():
    folder = run_folder("prbs")
    columns = read_wave(folder / "prbs_wave.txt")
    tbit, lead, _ = read_info(folder / "prbs_info.txt")
    time = columns["time"]
    judged = time >= lead * tbit
    traces = [
        ("comparator output L2P - L2N", columns["v(xdut.xch.l2p)"] - columns["v(xdut.xch.l2n)"]),
        ("DOUTP - DOUTN into the CDR load", columns["v(doutp)"] - columns["v(doutn)"]),
    ]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (title, signal) in zip(axes, traces):
        phase = np.mod(time[judged], 2 * tbit) * 1e12
        order = np.argsort(time[judged])
        breaks = np.flatnonzero(np.diff(phase[order]) < 0) + 1
        for piece_time, piece_signal in zip(np.split(phase[order], breaks), np.split(signal[judged][order], breaks)):
            axis.plot(piece_time, piece_signal * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (ps)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("differential (mV)")
    figure.tight_layout()
    figure.savefig(FIGURES / "eye_tt.png", dpi=100)


def supply_rejection():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = read_columns(run_folder("psrr", corner, "records") / "psrr.txt")
        axes.loglog(data["frequency"], data["rejection_ua"], label=corner)
    axes.set_xlabel("VCC ripple frequency (Hz)")
    axes.set_ylabel("input-referred (uA per V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "supply_rejection.png", dpi=100)


def dac_transfer():
    data = read_columns(run_folder("dacs") / "dac_transfer.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(data["v-sweep"], data["test"], ".", markersize=3, label="test DAC, TEST high")
    axes.plot(data["v-sweep"], data["trim"], ".", markersize=3, label="trim DAC")
    axes.set_xlabel("code")
    axes.set_ylabel("current into the TIA input (uA)")
    axes.set_xticks(range(0, 64, 8))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "dac_transfer_tt.png", dpi=100)


def ber():
    currents = np.linspace(0.5, 8, 400)
    figure, axes = plt.subplots(figsize=(5, 3.5))
    rows = []
    for corner in CORNERS:
        parameters = model.Parameters.load(run_folder("model", corner, "records") / "model_parameters.json")
        sigma = model.integrated(parameters)[0] * 1e6
        for offset, style in ((0.5, "-"), (0.0, ":")):
            values = model.ber(currents, sigma, offset, parameters.eye_closure)
            line = axes.semilogy(currents, values, style, label=f"{corner}" if offset else None)
            if offset:
                color = line[0].get_color()
            else:
                line[0].set_color(color)
        rows.append((corner, sigma, parameters.eye_closure, model.sensitivity(sigma, 0.5, parameters.eye_closure),
                     model.sensitivity(sigma, 0.0, parameters.eye_closure)))
    axes.axhline(model.TARGET_BER, color="grey", linewidth=0.8)
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("photocurrent, peak to peak (uA)")
    axes.set_ylabel("bit error ratio")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, title="offset 0.5 uA; dotted: 0", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "ber.png", dpi=100)
    print("corner     noise (uA)  eye closure  sensitivity, 0.5 uA offset (uA)  sensitivity, no offset (uA)")
    for corner, sigma, closure, sensitive, centred in rows:
        print(f"{corner:<10} {sigma:10.4f}  {closure:11.4f}  {sensitive:31.3f}  {centred:27.3f}")


def rssi():
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        data = read_columns(run_folder("mean", corner) / "rssi.txt")
        light = data["light"] * 1e6
        transfer.plot(light, data["rssi"] * 1e6, label=corner)
        error.plot(light, (data["rssi"] - data["light"] / meanloop.RSSI_RATIO) * 1e6, label=corner)
    light = np.linspace(5, 250, 50)
    allowed = meanloop.RSSI_RELATIVE * light / meanloop.RSSI_RATIO + meanloop.RSSI_ABSOLUTE * 1e6
    error.plot(light, allowed, "k--", linewidth=0.8, label="limit")
    error.plot(light, -allowed, "k--", linewidth=0.8)
    transfer.set_xlabel("mean photocurrent (uA)")
    transfer.set_ylabel("RSSI current (uA)")
    error.set_xlabel("mean photocurrent (uA)")
    error.set_ylabel("RSSI minus photocurrent / 10 (uA)")
    for axis in (transfer, error):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "rssi.png", dpi=100)


def acquisition_windows(columns, info):
    """Vertical eye and errors at DOUTP - DOUTN over each PRBS7 period after the light turns on.

    The source's time zero is the centre of its first bit, so the times are moved by half a bit
    to put the bit boundaries at whole multiples of tbit."""
    tbit = info["tbit"]
    time = columns["time"] + tbit / 2
    output = columns["v(doutp)"] - columns["v(doutn)"]
    period = prbs7(PERIOD)
    first = int(np.ceil((info["ton"] + tbit / 2) / tbit)) + 1
    rows = []
    start = first
    while (start + PERIOD + 4) * tbit < time[-1]:
        sent = [period[k % PERIOD] for k in range(start + PERIOD)]
        # each period is judged on its own stretch of the run, which keeps a long run quick
        inside = slice(np.searchsorted(time, (start - 1) * tbit), np.searchsorted(time, (start + PERIOD + 5) * tbit))
        errors, eye, _ = decide(time[inside], output[inside], sent, tbit, start)
        rows.append(((start + PERIOD / 2) * tbit, eye, errors))
        start += PERIOD
    return np.array(rows)


def acquisition():
    figure, axes = plt.subplots(3, 2, figsize=(9, 7.5), sharex="col")
    failed = []
    for column, bench in enumerate(("acquisition_data_20", "acquisition_data_500")):
        folder = run_folder(bench, "tt", "records")
        columns = read_wave(folder / "acquisition_data.txt")
        info = acquisition_record.read_info(folder / "acquisition_info.txt")
        try:
            figures = acquisition_record.measure(folder)
        except acquisition_record.DataError as error:
            # a run that stopped early or has not settled is still shown, marked as such
            figures, reason = None, str(error)
        time = columns["time"] * 1e6
        sink, near, top = axes[:, column]
        ends, averages = acquisition_record.sliding_average(columns["time"], -columns["i(vsink)"],
                                                            PERIOD * info["tbit"])
        sink.plot(time, -columns["i(vsink)"] * 1e6, linewidth=0.4, color="lightsteelblue", label="sink current")
        sink.plot(ends * 1e6, averages * 1e6, linewidth=0.8, label="over one PRBS7 period")
        sink.axhline(info["mean"] * 1e6, color="grey", linewidth=0.8, label="mean photocurrent")
        sink.set_title(f"{2 * info['amplitude'] * 1e6:g} uA peak to peak PRBS7 from dark, at tt", fontsize=9)
        sink.set_ylabel("sink current (uA)")
        sink.legend(fontsize=7, loc="lower right")
        if figures is None:
            near.plot(time, columns["v(mint)"], linewidth=0.8, label="integrator INT")
            near.set_ylabel("INT (V)")
            near.set_title(f"no settle time: the run ends at {time[-1]:.2f} us", fontsize=9)
            near.legend(fontsize=7, loc="lower right")
        else:
            settled, band = figures["settled_sink_ua"], figures["tolerance_ua"]
            settle = info["ton"] * 1e6 + figures["settle_time_us"]
            near.plot(ends * 1e6, averages * 1e6 - settled, linewidth=0.8, label="over one PRBS7 period")
            near.axhspan(-band, band, color="green", alpha=0.15, label=f"+-{band:.2f} uA about {settled:.2f} uA")
            near.set_ylim(-5 * band, 5 * band)
            near.set_ylabel("from the settled point (uA)")
            near.set_title(f"settled {figures['settle_time_us']:.2f} us after the light arrives", fontsize=9)
            near.legend(fontsize=7, loc="lower right")
            for axis in (sink, near):
                axis.axvline(settle, color="green", linewidth=0.8)
        windows = acquisition_windows(columns, info)
        top.plot(windows[:, 0] * 1e6, windows[:, 1] * 1e3, ".-", markersize=2, linewidth=0.6, label="vertical eye")
        wrong = windows[:, 2] > 0
        top.plot(windows[wrong, 0] * 1e6, np.zeros(wrong.sum()), "rx", markersize=3, label="period with errors")
        top.set_xlabel("time (us)")
        top.set_ylabel("DOUTP - DOUTN eye (mV)")
        top.legend(fontsize=7)
        for axis in (sink, near, top):
            axis.grid(True, alpha=0.3)
        last = f"{windows[wrong, 0].max() * 1e6:.2f} us" if wrong.any() else "none"
        if figures is None:
            failed.append(bench)
            print(f"{bench}: no settle time ({reason}); the run ends {time[-1]:.3f} us in, with the sink at "
                  f"{averages[-1] * 1e6:.2f} uA over the last PRBS7 period; {len(windows)} periods judged, "
                  f"{wrong.sum()} with errors")
            continue
        print(f"{bench}: settle time {figures['settle_time_us']:.3f} us after the light to "
              f"{settled:.3f} +- {band:.3f} uA (halves {figures['settled_drift_ua']:+.3f} uA apart; mean light "
              f"{figures['mean_light_ua']:g} uA, {figures['run_us']:.2f} us of light); {len(windows)} periods judged, "
              f"{wrong.sum()} with errors, the last error in the period centred at {last}, final eye "
              f"{windows[-1, 1] * 1e3:.1f} mV")
    figure.tight_layout()
    figure.savefig(FIGURES / "acquisition.png", dpi=100)
    if failed:
        raise SystemExit(f"plots: no settle time from {' and '.join(failed)}")


def main(argv):
    FIGURES.mkdir(parents=True, exist_ok=True)
    if argv == ["psrr"]:
        supply_rejection()
        return 0
    if argv == ["ber"]:
        ber()
        return 0
    if argv == ["rssi"]:
        rssi()
        return 0
    if argv == ["acquisition"]:
        acquisition()
        return 0
    if argv:
        raise SystemExit(f"plots: unknown argument {' '.join(argv)}; give none, psrr, ber, rssi or acquisition")
    transimpedance()
    noise_density()
    eye()
    dac_transfer()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
