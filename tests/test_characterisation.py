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
