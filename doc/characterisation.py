import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "characterisation" / "ferdet.toml"
RUNS = ROOT / "build" / "characterisation"
RECORD = ROOT / "doc" / "characterisation.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUSES = ("met", "missed", "measured", "not measured")
CODES = ("00", "01", "10", "11")
SEEDS = (1, 2, 3)
TRIM_BENCHES = ("threshold", "current", "current_fast", "release")
CORNERS = ("tt", "slow", "fast")
STRESS_CARRIERS = (600, 1000)
FOLDERS = ("hold_time", "pulse_width_seeds", *(f"trim_{code}_{bench}" for code in CODES for bench in TRIM_BENCHES),
           "current_1000", "release_1000", "stress", "pulse_width_1000")
MISSING = "not measured"
STRESS_PAIRS = ("vgs", "vgd", "vds")
STRESS_FIGURE = re.compile(r"(vgs|vgd|vds)_max_(\w+)_v")
STRESS_RUN = re.compile(r"(?P<corner>\w+?)_carrier_mv_(?P<carrier>\d+(?:\.\d*)?)")
SOURCES = ("circuits", "benches", "layout", "tools", "tests/cases", "signoff", "characterisation")


class RecordError(Exception):
    pass


@dataclass
class Value:
    value: float
    corner: str
    conditions: dict
    sample: int = None
    statistic: str = ""


@dataclass
class Row:
    name: str
    status: str
    values: list = field(default_factory=list)


# configuration

def read_rows(path=CONFIG, seen=()):
    """Every [[spec]] entry of a configuration and of the files that it includes, by row name."""
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    entries = {}
    if "include" in settings:
        included = ROOT / settings["include"]
        if included in (*seen, path):
            raise RecordError(f"{path} includes {included} in a loop")
        entries |= read_rows(included, (*seen, path))
    for entry in settings.get("spec", []):
        if not entry.get("name"):
            raise RecordError(f"{path} has a row without a name")
        entries[entry["name"]] = entry
    return entries


def labels_of(entries):
    """{label of table.md: row name}. signoff labels a row by its about, or else by its name."""
    labels = {}
    for name, entry in entries.items():
        label = entry.get("about") or name
        if label in labels:
            raise RecordError(f"the rows {labels[label]} and {name} share the label {label!r}")
        labels[label] = name
    return labels


def limit_of(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        words = f"{low:g} to {high:g}"
    elif low is not None:
        words = f"at least {low:g}"
    elif high is not None:
        words = f"at most {high:g}"
    else:
        return ""
    return words + ", stretch" * bool(entry.get("stretch"))


# run folders

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a finite number")
    return value


def parse_where(text, where):
    """A value's place as signoff writes it, such as 'slow carrier_mv=600 sample 2' or 'fast, 3sigma of 30 samples'."""
    head, _, statistic = text.partition(", ")
    words = head.split()
    if not words or "=" in words[0]:
        raise RecordError(f"{where}: {text!r} names no corner")
    place = Value(math.nan, words[0], {}, None, statistic)
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            count = next(rest, "")
            if not count.isdigit():
                raise RecordError(f"{where}: {text!r} has no sample number")
            place.sample = int(count)
            continue
        key, equals, value = word.partition("=")
        if not (key and equals and value):
            raise RecordError(f"{where}: cannot read {word!r} in {text!r}")
        place.conditions[key] = value
    if statistic and not re.fullmatch(r"\S+ of \d+ samples", statistic):
        raise RecordError(f"{where}: cannot read the statistic {statistic!r}")
    return place


def read_values(path):
    """[(row name, Value)] of a values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise RecordError(f"cannot read {shown(path)}: {error.strerror}") from None
    except csv.Error as error:
        raise RecordError(f"{shown(path)}: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise RecordError(f"{shown(path)}: the first line is not {','.join(COLUMNS)}")
    found = []
    for count, line in enumerate(lines[1:], 2):
        where = f"{shown(path)}, line {count}"
        if len(line) != len(COLUMNS):
            raise RecordError(f"{where}: {len(line)} fields, expected {len(COLUMNS)}")
        name, text, value = line[:3]
        if not re.fullmatch(r"\w[\w.+-]*", name):
            raise RecordError(f"{where}: {name!r} is not a row name")
        place = parse_where(text, where)
        place.value = number(value, where)
        found.append((name, place))
    return found


def split_line(line):
    if not (line.startswith("| ") and line.endswith(" |")):
        return []
    return [cell.replace(r"\|", "|") for cell in re.split(r"(?<!\\) \| ", line[2:-2])]


def read_table(path, labels):
    """{row name: status} of a table.md, with 'on the schematic' and '(stretch)' taken off."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {shown(path)}: {error.strerror}") from None
    if len(lines) < 2 or split_line(lines[0]) != TABLE_COLUMNS:
        raise RecordError(f"{shown(path)}: the first line is not the header of the row table")
    found = {}
    for count, line in enumerate(lines[2:], 3):
        where = f"{shown(path)}, line {count}"
        cells = split_line(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise RecordError(f"{where}: {len(cells)} cells, expected {len(TABLE_COLUMNS)}")
        if cells[0] not in labels:
            raise RecordError(f"{where}: no row of {CONFIG.name} is labelled {cells[0]!r}")
        status = cells[-1].removesuffix(" (stretch)").removesuffix(" on the schematic")
        if status not in STATUSES:
            raise RecordError(f"{where}: cannot read the status {cells[-1]!r}")
        found[labels[cells[0]]] = status
    return found


def read_run(folder, labels):
    """{row name: Row} of one signoff sim folder, its values.csv held against its table.md."""
    if not folder.is_dir():
        raise RecordError(f"there is no run folder {shown(folder)}")
    rows = {name: Row(name, status) for name, status in read_table(folder / "spec" / "table.md", labels).items()}
    for name, place in read_values(folder / "spec" / "values.csv"):
        if name not in rows:
            raise RecordError(f"{shown(folder)}: values.csv holds the row {name}, and table.md does not")
        rows[name].values.append(place)
    for row in rows.values():
        if (row.status == "not measured") != (not row.values):
            raise RecordError(f"{shown(folder)}: the row {row.name} is {row.status} with {len(row.values)} values")
    return rows


def unmeasured(folder, name):
    return f"{folder}: the row {name} was not measured"


def pick(rows, folder, name, corner, sample=None, **conditions):
    """The values of one row at a corner and conditions, of one sample or of all. A row without any fails."""
    if name not in rows:
        raise RecordError(f"{folder}: there is no row {name}")
    if rows[name].status == "not measured":
        raise RecordError(unmeasured(folder, name))
    chosen = [place for place in rows[name].values
              if place.corner == corner and sample in (None, place.sample)
              and all(same(place.conditions.get(key), value) for key, value in conditions.items())]
    if not chosen:
        where = " ".join([corner, *(f"{key}={value}" for key, value in conditions.items())] + [f"sample {sample}"] * bool(sample))
        raise RecordError(f"{folder}: the row {name} has no value at {where}")
    return chosen


def same(text, value):
    try:
        return text is not None and float(text) == float(value)
    except ValueError:
        return False


# figures

def show(value, digits=5):
    return f"{value:.{digits}g}"


def single(values):
    if len(values) != 1:
        raise RecordError(f"{len(values)} values where one was expected")
    return show(values[0].value)


def spread(values):
    if len(values) != 2 or not values[0].statistic:
        raise RecordError(f"{len(values)} values where mean - 3 sigma and mean + 3 sigma were expected")
    low, high = sorted(place.value for place in values)
    return f"{show(low)} to {show(high)}"


def highest(values):
    return show(max(place.value for place in values), 3)


def lowest(values):
    return show(min(place.value for place in values), 3)


class Record:
    """The runs that could be read, and every folder, row or figure that could not.

    A cell whose figure is missing, for whatever reason, reads "not measured", and the reason
    is listed at the end of the record.
    """

    def __init__(self, entries, runs, problems, stress=None):
        self.entries, self.runs, self.problems = entries, runs, problems
        self.stress = stress or {}

    def cell(self, text_of, folder, name, corner, **place):
        if folder not in self.runs:
            return MISSING
        try:
            values = pick(self.runs[folder], folder, name, corner, **place)
        except RecordError as error:
            self.problems.append(str(error))
            return MISSING
        try:
            return text_of(values)
        except RecordError as error:
            self.problems.append(f"{folder}: the row {name} at {corner}: {error}")
            return MISSING

    def limit(self, name):
        if name not in self.entries:
            raise RecordError(f"{CONFIG.name} has no row {name}")
        return limit_of(self.entries[name])


# document

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"] + [f"   :widths: {' '.join(map(str, widths))}"] * bool(widths) + [""]
    for cells in [header, *rows]:
        lines += [f"   * - {cells[0]}", *(f"     - {cell}".rstrip() for cell in cells[1:])]
    return lines + [""]


def hold_part(record):
    figures = (
        ("hold_time_rise_seeds", "delay from a rising IN, mean ± 3 sigma (ns)", spread),
        ("hold_time_fall_seeds", "delay from a falling IN, mean ± 3 sigma (ns)", spread),
        ("hold_time_low_seeds", "OUT where IN is low, highest (V)", highest),
        ("hold_time_high_seeds", "OUT where IN is high, lowest (V)", lowest),
    )
    rows = [[words, record.limit(name), *(record.cell(text_of, "hold_time", name, corner) for corner in ("slow", "fast"))]
            for name, words, text_of in figures]
    return list_table(["Figure", "Limit", "slow", "fast"], rows, [46, 18, 18, 18])


def pulse_seed_part(record):
    figures = (
        ("pulse_width_gap_seeds", "pulse_width_gap", "shortest COMP low time (ns)"),
        ("pulse_width_margin_one_65_seeds", "pulse_width_margin_one_65", "margin of a 65 % '1' (% of the bit)"),
        ("pulse_width_margin_zero_35_seeds", "pulse_width_margin_zero_35", "margin of a 35 % '0' (% of the bit)"),
    )
    rows = []
    for seeded, plain, words in figures:
        cells = [record.cell(single, "pulse_width_seeds", seeded, "slow", sample=seed, carrier_mv=600) for seed in SEEDS]
        cells.append(record.cell(single, "pulse_width_seeds", plain, "slow", carrier_mv=600))
        rows.append([words, record.limit(seeded), *cells])
    return list_table(["Figure", "Limit", *(f"seed {seed}" for seed in SEEDS), "no mismatch"], rows, [34, 14, 13, 13, 13, 13])


def trim_part(record):
    figures = (
        ("threshold", "threshold", "tt", {}, "carrier-peak threshold, tt (mV)"),
        ("threshold", "threshold", "slow", {}, "carrier-peak threshold, slow (mV)"),
        ("threshold", "threshold", "fast", {}, "carrier-peak threshold, fast (mV)"),
        ("current", "supply_current", "tt", {"carrier_mv": 220}, "supply current while decoding, 220 mV (uA)"),
        ("current", "supply_current", "tt", {"carrier_mv": 600}, "supply current while decoding, 600 mV (uA)"),
        ("current_fast", "current_fast", "fast", {"carrier_mv": 600}, "supply current while decoding, fast, 600 mV (uA)"),
        ("current", "current_idle", "tt", {"carrier_mv": 220}, "supply current idle after EN (uA)"),
        ("current", "enable_decode", "tt", {"carrier_mv": 220}, "bits decoded of 2 after EN rises"),
        ("release", "release", "tt", {"carrier_mv": 600}, "release from 600 mV (ns)"),
        ("release", "release_bias_supply", "tt", {"carrier_mv": 600}, "bias cell's supply current at rest (nA)"),
        ("release", "release_offset", "tt", {"carrier_mv": 600}, "VR − VS at rest (mV)"),
    )
    rows = []
    for bench, name, corner, place, words in figures:
        cells = [record.cell(single, f"trim_{code}_{bench}", name, corner, trim1=code[0], trim0=code[1], **place)
                 for code in CODES]
        rows.append([words, record.limit(name), *cells])
    return list_table(["Figure", "Limit", *CODES], rows, [40, 16, 11, 11, 11, 11])


def pulse_carrier_part(record):
    figures = (
        ("pulse_width", "bits decoded"),
        ("pulse_width_bits_lost", "bits without a whole ENV pulse"),
        ("pulse_width_comp_bits_lost", "bits without a whole COMP pulse"),
        ("pulse_width_gap", "shortest COMP low time (ns)"),
        ("pulse_width_margin_one_65", "margin of a 65 % '1' (% of the bit)"),
        ("pulse_width_margin_one_80", "margin of an 80 % '1' (% of the bit)"),
        ("pulse_width_margin_zero_20", "margin of a 20 % '0' (% of the bit)"),
        ("pulse_width_margin_zero_35", "margin of a 35 % '0' (% of the bit)"),
    )
    rows = [[words, record.limit(name),
             record.cell(single, "pulse_width_seeds", name, "slow", carrier_mv=600),
             record.cell(single, "pulse_width_1000", name, "slow", carrier_mv=1000)]
            for name, words in figures]
    return list_table(["Figure", "Limit", "600 mV", "1000 mV"], rows, [46, 18, 18, 18])


def corner_part(record, folder, figures):
    """One row a figure, one column a corner, from a run at a 1000 mV carrier peak."""
    rows = [[words, record.limit(name), *(record.cell(single, folder, name, corner, carrier_mv=1000) for corner in CORNERS)]
            for name, words in figures]
    return list_table(["Figure", "Limit", *CORNERS], rows, [46, 18, 12, 12, 12])


def current_part(record):
    return corner_part(record, "current_1000", (
        ("current_1000", "supply current while decoding (uA)"),
        ("enable_decode", "bits decoded of 2 after EN rises"),
    ))


def release_part(record):
    return corner_part(record, "release_1000", (
        ("release_assist_carrier", "assist's current while the carrier is on (% of its pull-down)"),
        ("release_assist_carrier_current", "assist's current while the carrier is on (nA)"),
        ("release_assist_pull", "assist's pull-down current (uA)"),
        ("release", "release after the carrier (ns)"),
    ))


def stress_summary_part(record):
    figures = (
        ("stress_max", "largest voltage across a device (V)"),
        ("stress_over", "devices past 1.65 V"),
        ("stress_devices", "devices read"),
    )
    rows = [[words, record.limit(name), *(record.cell(single, "stress", name, "fast", carrier_mv=carrier)
                                          for carrier in STRESS_CARRIERS)]
            for name, words in figures]
    return list_table(["Figure", "Limit", *(f"{carrier} mV" for carrier in STRESS_CARRIERS)], rows, [46, 18, 18, 18])


def stress_device_part(record):
    """|Vgs|, |Vgd| and |Vds| of every device that either stress run read, each carrier a column."""
    devices = list(dict.fromkeys(name for carrier in STRESS_CARRIERS for name in record.stress.get(carrier, {})))
    if not devices:
        return [f"Each device's figures: {MISSING}.", ""]
    rows = []
    for name in devices:
        cells = []
        for carrier in STRESS_CARRIERS:
            pairs = record.stress.get(carrier, {}).get(name)
            cells.append(" / ".join(show(value, 3) for value in pairs) if pairs else MISSING)
        rows.append([name, *cells])
    return list_table(["Device", *(f"{carrier} mV" for carrier in STRESS_CARRIERS)], rows, [40, 30, 30])


def read_post_log(path):
    """{figure: value} of a post script's log. Its own notes start with its name and a colon."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {shown(path)}: {error.strerror}") from None
    figures = {}
    for count, line in enumerate(lines, 1):
        if not line.strip() or re.match(r"\w+: ", line):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise RecordError(f"{shown(path)}, line {count}: cannot read {line!r}")
        if match[1] in figures:
            raise RecordError(f"{shown(path)}, line {count}: {match[1]} is printed twice")
        figures[match[1]] = number(match[2], f"{shown(path)}, line {count}")
    return figures


def read_stress(runs, runs_folder):
    """{carrier: {device: (|Vgs|, |Vgd|, |Vds|)}} of the stress runs at fast, each checked against values.csv."""
    if "stress" not in runs:
        return {}
    found = {}
    for log in sorted((runs_folder / "stress" / "spec" / "stress").glob("*/post.log")):
        match = STRESS_RUN.fullmatch(log.parent.name)
        if not match:
            raise RecordError(f"cannot read the corner and carrier of the run folder {shown(log.parent)}")
        carrier = number(match["carrier"], shown(log.parent))
        if match["corner"] != "fast" or carrier not in STRESS_CARRIERS:
            continue
        figures = read_post_log(log)
        pairs = {}
        for name, value in figures.items():
            figure = STRESS_FIGURE.fullmatch(name)
            if figure:
                pairs.setdefault(figure[2], {})[figure[1]] = value
        incomplete = [device for device, values in pairs.items() if set(values) != set(STRESS_PAIRS)]
        if incomplete:
            raise RecordError(f"{shown(log)}: {', '.join(incomplete)} lack one of |Vgs|, |Vgd| and |Vds|")
        if figures.get("stress_devices") != len(pairs):
            raise RecordError(f"{shown(log)}: {len(pairs)} devices against stress_devices = {figures.get('stress_devices')}")
        largest = max((max(values.values()) for values in pairs.values()), default=math.nan)
        (printed,) = pick(runs["stress"], "stress", "stress_max", "fast", carrier_mv=carrier)
        if not (math.isclose(largest, figures.get("stress_max_v", math.nan), rel_tol=1e-5)
                and math.isclose(largest, printed.value, rel_tol=1e-5)):
            raise RecordError(f"{shown(log)}: the devices' largest voltage {largest:g} is not the run's stress_max {printed.value:g}")
        found[int(carrier)] = {device: tuple(values[pair] for pair in STRESS_PAIRS) for device, values in pairs.items()}
    return found


def git(*words):
    try:
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"git: {error.strerror}") from None
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(words)}: {done.stderr.strip() or f'exit code {done.returncode}'}")
    return done.stdout


def read_all(labels, runs_folder=RUNS):
    """{folder: rows} of every run that could be read, and what could not be, as text."""
    runs, problems = {}, []
    for folder in FOLDERS:
        try:
            runs[folder] = read_run(runs_folder / folder, labels)
        except RecordError as error:
            problems.append(str(error))
            continue
        problems += [unmeasured(folder, row.name) for row in runs[folder].values() if row.status == "not measured"]
    return runs, problems


def samples_of(record):
    """The count of seeds of the hold timer's rows, as signoff names it beside the statistic."""
    rows = record.runs.get("hold_time", {})
    counts = {re.search(r"of (\d+) samples", place.statistic)[1] for row in rows.values() for place in row.values if place.statistic}
    return counts.pop() if len(counts) == 1 else None


def document(record, commit, changed, days, source):
    hold, seeds, trims, carrier = hold_part(record), pulse_seed_part(record), trim_part(record), pulse_carrier_part(record)
    current, release = current_part(record), release_part(record)
    stress_summary, stress_devices = stress_summary_part(record), stress_device_part(record)
    count = samples_of(record)
    missed = [f"{folder}: the row {row.name} was missed" + ", a stretch row" * bool(record.entries.get(row.name, {}).get("stretch"))
              for folder, rows in record.runs.items() for row in rows.values() if row.status == "missed"]
    failures = [*missed, *dict.fromkeys(record.problems)]
    when = f"on {days[0]}" if len(set(days)) == 1 else f"from {min(days)} to {max(days)}" if days else "on no day, as no run was read"
    lines = [
        f".. generated by doc/characterisation.py from {source}",
        "",
        "Characterisation",
        "================",
        "",
        "The characterisation runs go beyond the sign-off. The hold timer and the pulse-width frame are",
        "simulated over mismatch, the blocks at every trim code, the supply current, the release assist",
        "and the pulse-width frame at a 1000 mV carrier peak, and the voltages across the devices on the",
        "carrier nodes at fast. Each is a ``signoff sim`` run of ``characterisation/ferdet.toml``, which",
        "holds the sign-off rows and the rows of this record. The detector pair and the comparator are",
        "simulated as their extracted layouts, every other block as its schematic. A limit marked",
        "stretch gates nothing. A figure that a run did not give reads \"not measured\", and the list at",
        "the end says why.",
        "",
        "Hold timer over mismatch",
        "------------------------",
        "",
        "The hold_time testbench drives the hold timer through the hold testbench's drive chain, with",
        "its bias and demodulator load, by one 300 ns high and one 300 ns low pulse at IN. EN rises 10 ns",
        "into the run, so that the operating point is that of the off state, and the pulses start 3 us",
        "later (failure note \"Hold-timer seeds lost to one operating point\"). Each delay is",
        "the area between IN and OUT over the supply, as in the hold testbench. It is printed only when",
        "OUT stays below 10 % of the supply where IN is low and above 90 % where IN is high, so an output",
        "that never switched gives no delay and fails its row. The figures are taken over "
        + (f"seeds 1 to {count}." if count else "the seeds of each row."),
        "",
        *hold,
        "Pulse-width frame over mismatch",
        "-------------------------------",
        "",
        "The pulse-width frame at a 600 mV carrier peak at slow, for seeds 1, 2 and 3 and without",
        "mismatch. The margins are those of the two classes of pulse nearest the 12:11 decision point.",
        "",
        *seeds,
        "Trim codes",
        "----------",
        "",
        "Each code is TRIM1 TRIM0. Each pin is driven through 1 kohm from the supply node or from ground,",
        "and 01 is the nominal code. The bias current of each code is given by the bias cell's own",
        "supply current in the release testbench at rest, which carries the two branches of its core",
        "and a few nA of start-up.",
        "",
        *trims,
        "The supply current at fast and 600 mV is that of the trim-code runs at fast, one run each.",
        "",
        "Supply current at 1000 mV",
        "-------------------------",
        "",
        "The current testbench at a 1000 mV carrier peak at every corner, trim code 01, against the",
        "25 uA goal that the sign-off holds at 220 and 600 mV. The current is the supply's average over",
        "the burst of the testbench, as in the sign-off.",
        "",
        *current,
        "Release assist at 1000 mV",
        "-------------------------",
        "",
        "The release testbench at a 1000 mV carrier peak at every corner, trim code 01. The assist's",
        "current while the carrier is on is given in % of its pull-down current, against the 1 % that",
        "the sign-off asks at 600 mV.",
        "",
        *release,
        "Device stress",
        "-------------",
        "",
        "The stress testbench runs the bias, detector, release block and comparator, with RF from a",
        "200 ohm source around VDD and a 40 MHz carrier for 1.5 us, at fast, the highest supply. For",
        "every sg13_lv MOS of the detector and the release block with a terminal on RF, VS, SENSE,",
        "TROUGH, BIAS or a node of an event sensor (a device of the release block on RF or TROUGH),",
        "``tools/stress.py`` prints the largest \\|Vgs\\|, \\|Vgd\\| and \\|Vds\\| from the carrier's start to",
        "250 ns after it, read from the netlists and the waves of the run. The rating is that of the",
        "kit's process specification (SG13G2 Process Specification, 2.1 NMOS and 2.2 PMOS): VGS at most",
        "1.65 V at 125 C, and BVDSS at least 2.0 V (NMOS) and 2.2 V (PMOS) at 0.13 um; 1.65 V is used",
        "for every pair. The detector is its extracted layout, whose devices LVS matches to the",
        "schematic's that are named here.",
        "",
        *stress_summary,
        "Each device's \\|Vgs\\| / \\|Vgd\\| / \\|Vds\\| (V), at fast:",
        "",
        *stress_devices,
        "Pulse-width frame at 1000 mV",
        "----------------------------",
        "",
        "The pulse-width frame at slow without mismatch, at the sign-off's 600 mV and at 1000 mV carrier",
        "peak. A bit is lost when ENV (or COMP) does not rise once in its first half; the shares and",
        "margins are then those of the whole pulses left, and a class with none reads \"not measured\".",
        "",
        *carrier,
        "Runs",
        "----",
        "",
        f"The runs were made {when} on commit {commit}"
        + (f",\nwith working files that differed from it in {changed}" if changed else "") + ".",
        f"This file is generated by ``doc/characterisation.py`` from ``{source}``, which holds one",
        "folder for each ``signoff sim`` run of ``make characterise``.",
        "",
    ]
    if failures:
        lines += ["These runs failed, or these rows were missed or could not be read:", ""]
        lines += [f"- {line}" for line in failures] + [""]
    else:
        lines += ["Every run completed and every row was met.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=RUNS, help="the folder of the run folders")
    parser.add_argument("--record", type=Path, default=RECORD, help="the document to write")
    args = parser.parse_args(argv)
    try:
        entries = read_rows()
        labels = labels_of(entries)
        commit = git("rev-parse", "HEAD").strip()
        changed = sorted({line[3:].split("/")[0] for line in git("status", "--porcelain", "--", *SOURCES).splitlines()})
    except RecordError as error:
        print(f"characterisation: {error}", file=sys.stderr)
        return 1
    runs, problems = read_all(labels, args.runs)
    days = [datetime.date.fromtimestamp((args.runs / folder / "spec" / "values.csv").stat().st_mtime).isoformat() for folder in runs]
    try:
        stress = read_stress(runs, args.runs)
    except RecordError as error:
        problems.append(str(error))
        stress = {}
    record = Record(entries, runs, problems, stress)
    try:
        text = document(record, commit, ", ".join(changed), days, shown(args.runs))
    except RecordError as error:
        print(f"characterisation: {error}", file=sys.stderr)
        return 1
    args.record.write_text(text)
    for problem in dict.fromkeys(record.problems):
        print(f"characterisation: {problem}", file=sys.stderr)
    print(f"wrote {shown(args.record)}" + f", with {len(set(record.problems))} folders, rows or figures missing" * bool(record.problems))
    return 1 if record.problems else 0


def shown(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


if __name__ == "__main__":
    sys.exit(main())
