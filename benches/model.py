"""Block figures of the channel for the error-and-noise model, and the model against .noise."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from session import Session, SimulationError, report_fallbacks

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from perlane import model  # noqa: E402
from perlane.prbs import PERIOD, prbs7  # noqa: E402

C_PD = 0.25e-12
R_PD = 20.0
TBIT = 200e-12
TEDGE = 25e-12
AMPLITUDE = 10e-6
EYE_HARMONICS = 1016
OFFSET_UA = 0.5

DECK = """\
block figures of the channel for the noise and sensitivity model
.include {header}
.include {netlist}
.include {root}/netlist/receiver.spice

vcc VCC GND {{vdd}}

* photodiode, 0.25 pf with 20 ohm in series
cpd PDA VPD {c_pd}
rpd PDA IN {r_pd}
ipd VPD PDA dc 0 ac 0

* loop cut between f and fb, for the admittance at in and the base current in rf
vsig FB F dc 0 ac 0

* replica input, for the reference filter
iinr GND INR dc 0 ac 0

.include {root}/benches/idle_pins.inc
.include {root}/benches/mean_off.inc
.include {root}/benches/cdr_load.inc

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F FB FR FR IN INR INR IN MINT MINT channel selfheat=0

* one q1 instance at q1's base voltage, for its small-signal figures
vqb QB GND dc 0.85
vqc QC GND dc 1.0
xq1 QC QB GND GND npn13G2 Nx=1

* input_stage alone at the channel's bias, for its input noise
vst ST GND dc 2.1
vsbn SBN GND dc 0.7
vscm SCM GND dc 1.6
vsin SINP GND dc 1.6 ac 0
xstage ST GND SINP SCM SOUTP SOUTN SBN input_stage
cstp SOUTP GND 10f
cstn SOUTN GND 10f

.end
"""

Q1_LINE = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b", re.IGNORECASE)


def q1_instances(netlist):
    """npn13G2 instances with the base on IN inside the tia subcircuit of the simulated netlist."""
    inside = False
    count = 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tia"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            match = Q1_LINE.match(line)
            if match and match.group(2).upper() == "IN":
                count += 1
    if count == 0:
        raise SimulationError(f"no npn13G2 with its base on IN in the tia subcircuit of {netlist}")
    return count


def value_at(table, frequency, column=1):
    return float(np.interp(frequency, table[:, 0], table[:, column]))


def falls_below(table, level, what):
    """Frequency at which the second column first falls below level, interpolated on log scales."""
    below = np.nonzero(table[:, 1] < level)[0]
    if below.size == 0 or below[0] == 0:
        raise SimulationError(f"{what} does not fall from above to below {level:.4g} between "
                              f"{table[0, 0]:.3g} and {table[-1, 0]:.3g} Hz")
    pair = table[below[0] - 1:below[0] + 1]
    return float(np.exp(np.interp(math.log(level), np.log(pair[::-1, 1]), np.log(pair[::-1, 0]))))


def measure(session, instances):
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    figures = {}

    # channel operating point
    session.solve("op")
    node = {name: session.value(f"v({name})") for name in
            ("IN", "VT", "xdut.x", "xdut.xf", "xdut.vcas", "xdut.vbn")}
    rf_current = -session.value("i(vsig)")
    rf_drop = session.value("v(FB)-v(IN)")

    # blocks at the channel's bias
    session.alter("vqb", node["IN"])
    session.alter("vqc", node["xdut.vcas"] - node["IN"])
    session.alter("vst", node["VT"])
    session.alter("vsbn", node["xdut.vbn"])
    session.alter("vscm", node["xdut.x"])
    session.alter("vsin", node["xdut.xf"])
    session.solve("op")
    device = "@q.xq1.qnpn13g2"
    card = "@xq1:npn13g2_nx_vbic"
    ic_one = session.value(f"{device}[ic]")
    gm_one = session.value(f"{device}[gm]")
    rbi_one = 1 / session.value(f"{device}[gx]")
    c_one = session.value(f"{device}[cbe]") + session.value(f"{device}[cbc]")
    rbx_one = session.value(f"{card}[rbx]")
    re_one = session.value(f"{card}[re]")

    ic = instances * ic_one
    figures.update(
        temp_c=temp_c,
        rf=rf_drop / rf_current,
        rc=(node["VT"] - node["xdut.x"]) / ic,
        ic=ic,
        ib=rf_current,
        gm=instances * gm_one,
        rb=(rbx_one + rbi_one) / instances,
        re=re_one / instances,
        c_q1=instances * c_one,
        c_pd=C_PD,
        r_pd=R_PD,
    )
    print(f"q1: {instances} instances, one at {ic_one * 1e3:.4f} mA, base current in rf "
          f"{rf_current * 1e6:.4f} uA, beta {ic / rf_current:.0f}, supply {vdd:g} V, {temp_c:g} C")

    # admittance at in through the loop cut
    session.alter_ac("vsig", 1)
    session.analyse("ac dec 10 1e6 1e9")
    admittance = session.table("real(-i(vsig)/v(in))", "imag(-i(vsig)/v(in))")
    figures["g_in"] = value_at(admittance, 1e6)
    figures["c_t"] = value_at(admittance, 100e6, 2) / (2 * math.pi * 100e6)
    session.alter_ac("vsig", 0)

    # transimpedance
    session.alter_ac("ipd", 1)
    session.analyse("ac dec 20 1e6 40e9")
    zt = session.table("mag(v(xdut.x)-v(xdut.xf))")
    figures["zt"] = value_at(zt, 10e6)
    bandwidth = falls_below(zt, figures["zt"] / math.sqrt(2), "X - XF")
    print(f"transimpedance {20 * math.log10(figures['zt']):.2f} dBOhm, bandwidth {bandwidth / 1e9:.3f} GHz "
          "(20 points a decade)")

    # eye of xf - x at the harmonics of one prbs7 period, xf - x rising with the photocurrent
    period = PERIOD * TBIT
    session.analyse(f"ac lin {EYE_HARMONICS} {1 / period} {EYE_HARMONICS / period}")
    response = session.table("real(v(xdut.xf)-v(xdut.x))", "imag(v(xdut.xf)-v(xdut.x))")
    eye = model.prbs7_eye(response[:, 0], response[:, 1] + 1j * response[:, 2], prbs7(PERIOD),
                          TBIT, TEDGE, AMPLITUDE)
    figures["eye_closure"] = eye / (2 * AMPLITUDE * figures["zt"])
    print(f"vertical eye of XF - X at {2 * AMPLITUDE * 1e6:g} uA peak to peak: {eye * 1e3:.3f} mV")

    # whole channel to the first comparator stage, the figure that the model must match
    session.analyse("noise v(xdut.l0p, xdut.l0n) ipd dec 40 1e6 3.5e9")
    channel_noise = session.value("inoise_total")
    session.alter_ac("ipd", 0)

    # reference filter, from the replica input to xf
    session.alter_ac("iinr", 1)
    session.analyse("ac dec 40 1e6 10e9")
    reference = session.table("mag(v(xdut.xf))")
    figures["f_ref"] = falls_below(reference, reference[0, 1] / math.sqrt(2), "XF")
    session.alter_ac("iinr", 0)

    # comparator input noise
    session.analyse("noise v(soutp, soutn) vsin dec 20 1e6 3.5e9")
    figures["e_cmp"] = session.value("inoise_total") / math.sqrt(model.BAND_HZ[1] - model.BAND_HZ[0])
    return figures, channel_noise


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT,
                       c_pd=C_PD, r_pd=R_PD)
    session = None
    try:
        instances = q1_instances(netlist)
        session = Session(folder, "model", deck)
        figures, channel_noise = measure(session, instances)
        parameters = model.Parameters.from_dict(figures)
        parameters.save(folder / "model_parameters.json")
        sigma, sense, lines = model.report(parameters, OFFSET_UA)
    except (SimulationError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
            report_fallbacks([session])

    for name, value in figures.items():
        print(f"  {name:<12} {value:.5g}")
    print("model noise by source, rms over 1 MHz to 3.5 GHz, and share of the power")
    print("\n".join("  " + line for line in lines))
    print(f"channel .noise to the first comparator stage: {channel_noise * 1e6:.5f} uA")
    print(f"inoise_ua = {sigma * 1e6:.5f}")
    print(f"channel_inoise_ua = {channel_noise * 1e6:.5f}")
    print(f"noise_error_pct = {100 * abs(sigma - channel_noise) / channel_noise:.3f}")
    print(f"eye_closure = {parameters.eye_closure:.4f}")
    print(f"sensitivity_ua = {sense:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
