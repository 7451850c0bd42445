"""Plots of the datasheet, from one sign-off run of signoff/ferdet.toml and the link model.

    python3 doc/plots.py [RUN] [COMMIT]

RUN is the run's folder (build/signoff/ferdet by default). It reads spec/values.csv, the model
testbench's parameters.json and log of each corner, and the pulse-width testbench's decoder
reports, and writes doc/datasheet_*.png. Each PNG names the run in its metadata. A missing or
unreadable input stops the script with an error.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
DECISION_PCT = 100 * 12 / 23
EXTREMES = (("one_65", "'1' 65 %"), ("one_80", "'1' 80 %"), ("zero_35", "'0' 35 %"), ("zero_20", "'0' 20 %"))


class InputError(Exception):
    pass


def rows(run):
    path = run / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if not table or "row" not in table[0]:
        raise InputError(f"{path} holds no rows")
    return table


def figure(table, row, where):
    found = [line for line in table if line["row"] == row and line["where"].startswith(where)]
    if not found:
        raise InputError(f"values.csv has no {row} at {where}")
    return [float(line["value"]) for line in found]


def printed(path):
    """The 'name = number' lines of a log."""
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def models(run):
    return {corner: parameters.load(run / "spec" / "model" / corner / "parameters.json") for corner in CORNERS}


def save(fig, name, source):
    path = ROOT / "doc" / f"datasheet_{name}.png"
    fig.savefig(path, dpi=100, metadata={"Description": f"written by doc/plots.py from {source}"})
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)}")


def threshold_plot(table, run, source):
    fig, axis = plt.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(CORNERS):
        nominal = figure(table, "threshold", corner)[0]
        spread = sorted(figure(table, "threshold_mismatch", f"{corner}, 3sigma"))
        model = printed(run / "spec" / "model" / corner / "command.log")["model_threshold_mv"]
        axis.plot([index, index], spread, color=COLOURS[corner], linewidth=6, alpha=0.35,
                  label="mean ± 3 sigma, 30 seeds" if index == 0 else None)
        axis.plot(index, nominal, "o", color=COLOURS[corner], label="transistors" if index == 0 else None)
        axis.plot(index + 0.15, model, "x", color="black", label="model" if index == 0 else None)
    for limit in (70, 170):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("carrier-peak threshold (mV)")
    axis.set_ylim(50, 190)
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    save(fig, "threshold", source)


def error_plot(run, source):
    fig, axis = plt.subplots(figsize=(6, 3.6))
    amplitudes = np.linspace(0.09, 0.17, 161)
    for corner, model in models(run).items():
        for ripple, style in ((False, "-"), (True, ":")):
            log10 = model.log10_error_probability(amplitudes, ripple)
            label = f"{corner}, {'100 mVpp ripple' if ripple else 'no ripple'}"
            axis.plot(amplitudes * 1e3, log10, style, color=COLOURS[corner], label=label)
    axis.axhline(-9, color="grey", linestyle="--", linewidth=1)
    axis.set_title("link model; below -40 off the scale, at 220 mV below -7900 at every corner", fontsize=8)
    axis.set_xlabel("carrier peak at RF (mV)")
    axis.set_ylabel("log10 bit-error probability")
    axis.set_ylim(-40, 0.5)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, "bit_errors", source)


def share_plot(run, source):
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.4), sharey=True)
    for axis, carrier in zip(axes, (220, 600)):
        for index, corner in enumerate(CORNERS):
            report = printed(run / "spec" / "pulse_width" / f"{corner}_carrier_mv_{carrier}" / "post.log")
            for place, (key, name) in enumerate(EXTREMES):
                share = report.get(f"share_{key}_pct")
                if share is None:
                    raise InputError(f"pulse_width at {corner} and {carrier} mV printed no share_{key}_pct")
                axis.plot(place + (index - 1) * 0.2, share, "o", color=COLOURS[corner],
                          label=corner if place == 0 else None)
        axis.axhline(DECISION_PCT, color="black", linewidth=1, label="decision point" if carrier == 220 else None)
        axis.set_xticks(range(len(EXTREMES)), [name for _, name in EXTREMES], fontsize=8)
        axis.set_title(f"{carrier} mV carrier", fontsize=9)
        axis.grid(axis="y", alpha=0.3)
    axes[0].set_ylabel("read share of the bit (%)")
    axes[0].legend(fontsize=8)
    fig.tight_layout()
    save(fig, "pulse_shares", source)


def current_plot(table, run, source):
    rest = models(run)["tt"].rest_current
    totals = figure(table, "supply_current", "tt carrier_mv=")
    labels = [line["where"].split("=")[-1] + " mV" for line in table if line["row"] == "supply_current"]
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for place, total in enumerate(totals):
        bottom = 0.0
        for index, (block, current) in enumerate(rest.items()):
            axis.bar(place, current * 1e6, bottom=bottom, color=f"C{index}", label=block if place == 0 else None)
            bottom += current * 1e6
        axis.bar(place, total - bottom, bottom=bottom, color="lightgrey",
                 label="added by the carrier: clamp, release assist, switching" if place == 0 else None)
    axis.axhline(25, color="grey", linestyle="--", linewidth=1)
    axis.set_xticks(range(len(totals)), labels)
    axis.set_ylabel("supply current at tt (uA)")
    axis.set_title("blocks at rest from the model testbench; the rest up to the current testbench's total", fontsize=8)
    axis.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    save(fig, "current", source)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "ferdet"
    source = f"the sign-off run of signoff/ferdet.toml{' on commit ' + sys.argv[2] if len(sys.argv) > 2 else ''}"
    try:
        table = rows(run)
        threshold_plot(table, run, source)
        error_plot(run, source)
        share_plot(run, source)
        current_plot(table, run, source)
    except (InputError, parameters.ParameterError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
