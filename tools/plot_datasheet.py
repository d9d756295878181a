"""Plots of the datasheet, from the outputs of a signoff run (make datasheet-plots).

Reads spec/values.csv and the benches' run folders under build/signoff/adc and build/signoff/comp,
reruns the model on the parameter file that the model bench wrote at each corner, and writes
doc/datasheet_*.png.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import converter, figures, linearity, params  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(RuntimeError):
    pass


def parameters_of(run, corner):
    matches = sorted(Path(run, "spec", "model").glob(f"{corner}*/model_parameters.json"))
    if not matches:
        raise PlotError(f"no model_parameters.json of the model bench at {corner} under {run}")
    return params.load(matches[0])


def linearity_plot(run, out):
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    worst = {}
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        table = parameters_of(run, corner)
        dnl_all, inl_all = [], []
        for seed in figures.MISMATCH_SEEDS:
            adc = converter.Converter(table, converter.random_draw(table, seed), noise_seed=figures.NOISE_BASE + seed)
            _, _, levels = figures.static_figures(adc)
            dnl, inl = linearity.dnl_inl(levels)
            dnl_all.append(dnl)
            inl_all.append(inl)
        dnl_all, inl_all = np.array(dnl_all), np.array(inl_all)
        worst[corner] = (np.abs(dnl_all).max(), np.abs(inl_all).max())
        axes[0].fill_between(np.arange(1, 255), dnl_all.min(0), dnl_all.max(0), color=colour, alpha=0.35, lw=0,
                             label=corner)
        axes[1].fill_between(np.arange(1, 256), inl_all.min(0), inl_all.max(0), color=colour, alpha=0.35, lw=0)
    for axis, limit, name in ((axes[0], 0.5, "DNL (LSB)"), (axes[1], 0.75, "INL (LSB)")):
        axis.axhline(limit, color="k", lw=0.6, ls="--")
        axis.axhline(-limit, color="k", lw=0.6, ls="--")
        axis.set_ylabel(name)
    axes[0].legend(loc="upper right", fontsize=7, ncol=3)
    axes[1].set_xlabel("code")
    axes[0].set_title("Model, envelope over 40 mismatch seeds", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return worst


def spectrum_plot(run, out, corner="tt"):
    table = parameters_of(run, corner)
    least = None
    for seed in figures.MISMATCH_SEEDS:
        adc = converter.Converter(table, converter.random_draw(table, seed), noise_seed=figures.NOISE_BASE + seed)
        codes = figures.sine_codes(adc, table["comparator"]["preamp_tau_ns"] * 1e-9)
        sndr = linearity.sndr_db(codes, figures.SINE_CYCLES)
        if least is None or sndr < least[0]:
            least = (sndr, seed, codes)
    sndr, seed, codes = least
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-12))
    frequency = np.arange(len(power)) * figures.SAMPLE_RATE / figures.RECORD / 1e3
    fig, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.plot(frequency[1:], power_db[1:], lw=0.7)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-100, 5)
    axis.set_title(f"Model at {corner}, seed {seed}: SNDR {sndr:.1f} dB, 97 kHz at 1 MS/s", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return sndr


def values(run):
    path = Path(run, "spec", "values.csv")
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def residual_plot(adc_run, comp_run, out):
    fig, axis = plt.subplots(figsize=(6.4, 2.8))
    for offset, (run, label) in enumerate(((adc_run, "schematic"), (comp_run, "extracted"))):
        rows = [row for row in values(run) if row["row"] == "offset_residual"]
        if not rows:
            raise PlotError(f"no offset_residual values in {run}")
        for index, corner in enumerate(CORNERS):
            found = [float(row["value"]) for row in rows if row["where"].startswith(corner)]
            x = index + (offset - 0.5) * 0.3 + np.linspace(-0.1, 0.1, len(found))
            axis.plot(x, found, "o", ms=3, color=f"C{offset}", label=label if index == 0 else None)
    axis.axhline(1.2, color="k", lw=0.6, ls="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("residual offset (mV)")
    axis.legend(fontsize=7)
    axis.set_title("Comparator offset after trim, 10 mismatch samples a corner", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def codes_plot(run, out):
    fig, axis = plt.subplots(figsize=(6.4, 2.8))
    found = 0
    for index, corner in enumerate(CORNERS):
        for sample in (1, 2):
            log = Path(run, "spec", "adc", f"{corner}_sample_{sample}", "command.log")
            if not log.exists():
                raise PlotError(f"{log} is missing")
            match = re.search(r"^# levels: (.*)$", log.read_text(), re.M)
            if not match:
                raise PlotError(f"{log} holds no codes of the 32 levels")
            pairs = [tuple(map(int, pair.split("/"))) for pair in match[1].split()]
            got, want = np.array(pairs).T
            axis.plot(want, got - want + (index - 1) * 0.08 + (sample - 1.5) * 0.04, "o", ms=3, color=f"C{index}",
                      label=f"{corner}" if sample == 1 else None)
            found += 1
    axis.axhline(1, color="k", lw=0.6, ls="--")
    axis.axhline(-1, color="k", lw=0.6, ls="--")
    axis.set_xlabel("ideal code")
    axis.set_ylabel("code error (LSB)")
    axis.set_ylim(-1.6, 1.6)
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("Transistors, schematic: 32 levels after calibration, samples 1 and 2", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--adc", default="build/signoff/adc", help="out folder of signoff run signoff/adc.toml")
    parser.add_argument("--comp", default="build/signoff/comp", help="out folder of signoff run signoff/comp.toml")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()
    doc = Path(arguments.doc)
    worst = linearity_plot(arguments.adc, doc / "datasheet_linearity.png")
    sndr = spectrum_plot(arguments.adc, doc / "datasheet_spectrum.png")
    residual_plot(arguments.adc, arguments.comp, doc / "datasheet_residual.png")
    codes_plot(arguments.adc, doc / "datasheet_codes.png")
    for corner, (dnl, inl) in worst.items():
        print(f"{corner}: DNL {dnl:.3f} LSB, INL {inl:.3f} LSB")
    print(f"tt: least SNDR {sndr:.2f} dB")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, params.ParameterError, linearity.LinearityError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
