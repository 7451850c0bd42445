import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "characterisation.py"
spec = importlib.util.spec_from_file_location("characterisation", SCRIPT)
characterisation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterisation)

LABELS = {"delay over mismatch, transistors": "delay_seeds", "carrier-peak threshold": "threshold"}
VALUES = """row,where,value,unit,netlist
delay_seeds,"slow, 3sigma of 30 samples",61.5,ns,schematic
delay_seeds,"slow, 3sigma of 30 samples",78.25,ns,schematic
threshold,tt trim0=0.0 trim1=1.0,121.25,mV,layout
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay over mismatch, transistors | at least 48, at most 100 | 61.5 | ns | slow, 3sigma of 30 samples | 61.5 | 78.25 | met on the schematic |
| carrier-peak threshold | at least 70, at most 170 | 121.25 | mV | tt trim0=0.0 trim1=1.0 | 121.25 | 121.25 | met |
"""


def run_folder(root, values=VALUES, table=TABLE):
    folder = root / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)
    return folder


def test_known_run(tmp_path):
    rows = characterisation.read_run(run_folder(tmp_path), LABELS)
    assert rows["delay_seeds"].status == "met"
    delays = characterisation.pick(rows, "run", "delay_seeds", "slow")
    assert characterisation.spread(delays) == "61.5 to 78.25"
    (threshold,) = characterisation.pick(rows, "run", "threshold", "tt", trim1=1, trim0=0)
    assert threshold.value == 121.25
    assert threshold.conditions == {"trim0": "0.0", "trim1": "1.0"}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(characterisation.RecordError, match="no run folder"):
        characterisation.read_run(tmp_path / "absent", LABELS)


def test_missing_figure_fails(tmp_path):
    rows = characterisation.read_run(run_folder(tmp_path), LABELS)
    with pytest.raises(characterisation.RecordError, match="no row"):
        characterisation.pick(rows, "run", "release", "tt")
    with pytest.raises(characterisation.RecordError, match="no value"):
        characterisation.pick(rows, "run", "threshold", "tt", trim1=0, trim0=1)


def test_unmeasured_row_fails(tmp_path):
    values = "\n".join(VALUES.splitlines()[:3]) + "\n"
    table = TABLE.replace("| 121.25 | mV | tt trim0=0.0 trim1=1.0 | 121.25 | 121.25 | met |", "|  | mV |  |  |  | not measured |")
    rows = characterisation.read_run(run_folder(tmp_path, values, table), LABELS)
    with pytest.raises(characterisation.RecordError, match="not measured"):
        characterisation.pick(rows, "run", "threshold", "tt", trim1=1, trim0=0)
    with pytest.raises(characterisation.RecordError, match="0 values"):
        characterisation.read_run(run_folder(tmp_path / "other", values, TABLE), LABELS)


@pytest.mark.parametrize("garbled", [
    "threshold,tt trim0=0.0 trim1=1.0,121.x,mV,layout",
    "threshold,tt trim0=0.0 trim1=1.0,nan,mV,layout",
    "threshold,tt trim0=0.0 trim1=1.0,121.25,mV",
    "threshold,tt trim0 trim1=1.0,121.25,mV,layout",
])
def test_garbled_value_line_fails(tmp_path, garbled):
    values = VALUES.replace("threshold,tt trim0=0.0 trim1=1.0,121.25,mV,layout", garbled)
    with pytest.raises(characterisation.RecordError):
        characterisation.read_run(run_folder(tmp_path, values), LABELS)


def test_garbled_table_line_fails(tmp_path):
    table = TABLE.replace("| met |\n", "| met\n", 1)
    with pytest.raises(characterisation.RecordError, match="cells"):
        characterisation.read_run(run_folder(tmp_path, table=table), LABELS)


# runs of the project's own configuration, written as signoff writes them

ENTRIES = characterisation.read_rows()
PROJECT_LABELS = characterisation.labels_of(ENTRIES)


def project_run(root, folder, values, status="measured"):
    """A run folder holding [(row, where, value)] under the labels of characterisation/ferdet.toml."""
    rows = list(dict.fromkeys(name for name, _, _ in values))
    table = ["| " + " | ".join(characterisation.TABLE_COLUMNS) + " |", "|" + "---|" * len(characterisation.TABLE_COLUMNS)]
    for name in rows:
        label = (ENTRIES[name].get("about") or name).replace("|", r"\|")
        table.append(f"| {label} | no limit | 1 | x | tt | 1 | 1 | {status} |")
    path = root / folder / "spec"
    path.mkdir(parents=True)
    (path / "table.md").write_text("\n".join(table) + "\n")
    lines = [",".join(characterisation.COLUMNS)] + [f'{name},"{where}",{value},x,schematic' for name, where, value in values]
    (path / "values.csv").write_text("\n".join(lines) + "\n")
    return root / folder


def record_of(root):
    runs, problems = characterisation.read_all(PROJECT_LABELS, root)
    stress = characterisation.read_stress(runs, root)
    return characterisation.Record(ENTRIES, runs, problems, stress)


def test_every_figure_of_an_empty_record_reads_not_measured(tmp_path):
    record = record_of(tmp_path)
    text = characterisation.document(record, "0" * 40, "", [], "runs")
    for part in ("Supply current at 1000 mV", "Release assist at 1000 mV", "Device stress", "Hold timer over mismatch"):
        assert part in text
    assert "not run" not in text and "not readable" not in text
    assert "Each device's figures: not measured." in text
    assert any("no run folder" in problem and "stress" in problem for problem in record.problems)


def test_the_1000_mv_current_lands_in_its_corner_columns(tmp_path):
    # written fast, tt, slow: each value must still land under its own corner
    project_run(tmp_path, "current_1000", [
        ("current_1000", "fast carrier_mv=1000.0", 45.9),
        ("current_1000", "tt carrier_mv=1000.0", 38.9),
        ("current_1000", "slow carrier_mv=1000.0", 30.1),
    ])
    lines = characterisation.current_part(record_of(tmp_path))
    row = lines[lines.index("   * - supply current while decoding (uA)"):][:5]
    assert row[1:] == ["     - at most 25, stretch", "     - 38.9", "     - 30.1", "     - 45.9"]


def test_the_trim_codes_fast_current_is_read_at_fast(tmp_path):
    for code in characterisation.CODES:
        where = f"trim0={float(code[1])} trim1={float(code[0])} carrier_mv=600.0"
        project_run(tmp_path, f"trim_{code}_current_fast", [
            ("current_fast", f"fast {where}", 20 + int(code, 2)),
            ("supply_current", f"fast {where}", 99),
        ])
    lines = characterisation.trim_part(record_of(tmp_path))
    start = lines.index("   * - supply current while decoding, fast, 600 mV (uA)")
    assert lines[start + 2:start + 6] == ["     - 20", "     - 21", "     - 22", "     - 23"]


def test_the_release_assist_figures_are_not_measured_until_printed(tmp_path):
    project_run(tmp_path, "release_1000", [("release", f"{corner} carrier_mv=1000.0", 30 + index)
                                           for index, corner in enumerate(characterisation.CORNERS)])
    record = record_of(tmp_path)
    lines = characterisation.release_part(record)
    start = lines.index("   * - release after the carrier (ns)")
    assert lines[start + 2:start + 5] == ["     - 30", "     - 31", "     - 32"]
    start = lines.index("   * - assist's current while the carrier is on (% of its pull-down)")
    assert lines[start + 2:start + 5] == ["     - not measured"] * 3
    assert any("release_assist_carrier" in problem for problem in record.problems)


STRESS_LOG = """vgs_max_xcrest_v = 0.778837
vgd_max_xcrest_v = 1.02571
vds_max_xcrest_v = 1.49319
vgs_max_xsinks0_v = 0.185528
vgd_max_xsinks0_v = 1.34811
vds_max_xsinks0_v = 1.51522
stress_max_v = 1.51522
stress_over_count = 0
stress_devices = 2
stress_rating_v = 1.65
stress: largest 1.515 V, Vds of xsinks0 (ferdet_detector, sg13_lv_nmos VS NB VSS VSS); 0 of 2 devices past 1.65 V
"""


def stress_runs(root, log=STRESS_LOG, carriers=(600,), largest=1.51522):
    values = [(name, f"fast carrier_mv={float(carrier)}", value) for carrier in carriers
              for name, value in (("stress_max", largest), ("stress_over", 0), ("stress_devices", 2))]
    folder = project_run(root, "stress", values)
    for carrier in carriers:
        run = folder / "spec" / "stress" / f"fast_carrier_mv_{float(carrier)}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(log)


def test_the_stress_devices_are_read_from_the_post_logs(tmp_path):
    stress_runs(tmp_path)
    record = record_of(tmp_path)
    assert record.stress == {600: {"xcrest": (0.778837, 1.02571, 1.49319), "xsinks0": (0.185528, 1.34811, 1.51522)}}
    lines = characterisation.stress_device_part(record)
    start = lines.index("   * - xsinks0")
    assert lines[start + 1:start + 3] == ["     - 0.186 / 1.35 / 1.52", "     - not measured"]
    summary = characterisation.stress_summary_part(record)
    start = summary.index("   * - largest voltage across a device (V)")
    assert summary[start + 2:start + 4] == ["     - 1.5152", "     - not measured"]


@pytest.mark.parametrize("log, largest", [
    (STRESS_LOG.replace("vds_max_xcrest_v = 1.49319", "vds_max_xcrest_v = 1.49x"), 1.51522),
    (STRESS_LOG.replace("vds_max_xcrest_v = 1.49319", "vds_max_xcrest_v = nan"), 1.51522),
    (STRESS_LOG.replace("vds_max_xcrest_v = 1.49319\n", ""), 1.51522),
    (STRESS_LOG.replace("stress_devices = 2", "stress_devices = 3"), 1.51522),
    (STRESS_LOG.replace("stress_max_v = 1.51522", "stress_max_v = 1.51522\nstress_max_v = 1.6"), 1.51522),
    (STRESS_LOG.replace("stress_over_count = 0", "stress_over_count 0"), 1.51522),
    (STRESS_LOG, 1.7),
])
def test_a_garbled_or_inconsistent_stress_log_fails(tmp_path, log, largest):
    stress_runs(tmp_path, log, largest=largest)
    runs, _ = characterisation.read_all(PROJECT_LABELS, tmp_path)
    with pytest.raises(characterisation.RecordError):
        characterisation.read_stress(runs, tmp_path)


def test_a_garbled_value_fails_the_record(tmp_path, capsys):
    project_run(tmp_path, "current_1000", [("current_1000", "tt carrier_mv=1000.0", "38.x")])
    record = tmp_path / "record.rst"
    assert characterisation.main(["--runs", str(tmp_path), "--record", str(record)]) == 1
    assert "'38.x' is not a number" in capsys.readouterr().err
    text = record.read_text()
    assert "38.x" not in text.split("Runs\n----")[0]
