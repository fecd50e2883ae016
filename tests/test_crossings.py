"""Corner crossing configuration and script tests"""

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "nukiva.toml"
LIMITS = ROOT / "signoff" / "nukiva.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def report(message):
    print(f"crossings test: {message}", flush=True)


def load(path):
    return tomllib.loads(path.read_text())


# Configuration against the sign-off

def test_same_cells_options_and_benches():
    signoff = load(SIGNOFF)
    crossing = load(CROSSINGS)
    assert crossing["library"] == signoff["library"]
    assert crossing["cell"] == signoff["cell"]
    assert crossing["spice"] == signoff["spice"]
    assert crossing["bench"] == signoff["bench"]
    report(f"{len(crossing['bench'])} benches as in the sign-off")


def test_rows_carry_the_sign_off_bounds():
    bounds = {}
    for row in load(LIMITS)["spec"] + load(SIGNOFF).get("spec", []):
        bounds.setdefault(row["figure"], set()).add((row.get("min"), row.get("max")))

    rows = load(CROSSINGS)["spec"]
    for row in rows:
        assert (row.get("min"), row.get("max")) in bounds.get(row["figure"], set()), row["name"]
        assert "samples" not in row and "corners" not in row, row["name"]
    report(f"{len(rows)} rows with sign-off bounds")


def test_crossings_are_not_sign_off_corners():
    names = {corner["name"] for corner in load(LIMITS)["corner"]}
    corners = load(CROSSINGS)["corner"]
    assert len(corners) == 10
    assert not names & {corner["name"] for corner in corners}
    for corner in corners:
        assert corner.get("res") == corner.get("cap"), corner["name"]


def test_every_listed_bench_has_a_row():
    corners, rows = crossings.read_config()
    assert set(rows) == set(crossings.BENCHES)
    report(f"{len(corners)} crossings, {sum(map(len, rows.values()))} rows")


# Reading a run's output

SAMPLE = """\
open_loop ff_cold: a0_mag=11541, a0_db=81.245
row input_open_loop, met on the schematic: 81.24512 dB (at least 74) at ff_cold
Not a sign-off. Schematic of sg13g2_buf_1, bias, trim_decoder, trim_dac, ota
"""

ROWS = [{"name": "input_open_loop", "short": "a0_db", "bench": "open_loop"}]


def test_reads_a_met_row():
    results = crossings.judge("open_loop", "ff_cold", ROWS, SAMPLE)
    assert results["input_open_loop"]["value"] == "81.24512"
    assert results["input_open_loop"]["met"]


def test_marks_a_missed_row():
    text = SAMPLE.replace("met on the schematic: 81.24512", "missed on the schematic: 71.5")
    results = crossings.judge("open_loop", "ff_cold", ROWS, text)
    assert not results["input_open_loop"]["met"]


@pytest.mark.parametrize("broken", [
    SAMPLE.replace("a0_db=81.245", "supply_ua=2.1"),
    SAMPLE.replace("met on the schematic: 81.24512 dB (at least 74) at ff_cold",
                   "not measured: 1 of 1 runs gave no value: at ff_cold"),
    SAMPLE.replace("open_loop ff_cold:", "open_loop ff_hot:"),
    SAMPLE.replace("row input_open_loop", "row other_row"),
])
def test_fails_on_a_missing_figure(broken):
    with pytest.raises(crossings.CrossingError):
        crossings.judge("open_loop", "ff_cold", ROWS, broken)


# Writing the table

def write_table(root, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", root)
    (root / "doc").mkdir(exist_ok=True)
    corner = {"name": "ff_cold", "process": "ff", "vdd": 1.32, "temp": 0}
    rows = {bench: [] for bench in crossings.BENCHES}
    rows["open_loop"] = [dict(ROWS[0], unit="dB")]
    results = {("ff_cold", "open_loop"): crossings.judge("open_loop", "ff_cold", ROWS, SAMPLE)}
    crossings.write_doc([corner], rows, results, "python3 scripts/crossings.py", "abc1234", 1.0)
    return (root / crossings.DOC).read_text()


def test_keeps_the_typed_records(tmp_path, monkeypatch):
    records = crossings.RECORDS + "--------------------------\n\nTyped in from a run.\n"
    (tmp_path / "doc").mkdir()
    (tmp_path / crossings.DOC).write_text("Corner crossings\n\nan older table\n\n" + records)
    text = write_table(tmp_path, monkeypatch)
    report("records kept after a new table")
    assert text.endswith(records)
    assert "an older table" not in text
    assert "81.25" in text


def test_writes_no_records_where_none_were_typed(tmp_path, monkeypatch):
    text = write_table(tmp_path, monkeypatch)
    assert crossings.RECORDS not in text
    assert "81.25" in text
