"""Datasheet plots from the tt runs of the ac, noise, prbs and dacs testbenches (make plots), and the
records at every corner: supply rejection (make psrr) and BER (make ber)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from perlane import model
from perlane.eye import read_info, read_wave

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


def main(argv):
    FIGURES.mkdir(parents=True, exist_ok=True)
    if argv == ["psrr"]:
        supply_rejection()
        return 0
    if argv == ["ber"]:
        ber()
        return 0
    if argv:
        raise SystemExit(f"plots: unknown argument {' '.join(argv)}; give none, psrr or ber")
    transimpedance()
    noise_density()
    eye()
    dac_transfer()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
