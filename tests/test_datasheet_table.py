import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

CONFIG = CASES / "datasheet_config.toml"
VALUES = CASES / "datasheet_values.csv"
PENDING = CASES / "datasheet_pending"
HEADER = "row,where,value,unit,netlist\n"


def rows_of(values, pending=PENDING):
    corners, entries = table.build([CONFIG], values, pending)
    assert corners == ["tt", "ss", "ff"]
    return {cells["row"]: cells for _, cells in entries}


def test_limits_worst_and_margins():
    rows = rows_of([VALUES])

    low = rows["range_low"]
    assert low["limit"] == "at most 5.12 GHz"
    assert (low["tt"], low["ss"], low["ff"]) == ("4.9878", "4.8819", "5.0857")
    assert low["margin"] == "0.0343 GHz"
    assert low["source"] == "schematic, div extracted"
    assert low["status"] == "met"

    trip = rows["trip"]
    assert trip["limit"] == "0.33 to 0.37 V"
    assert trip["margin"] == "0.0048 V"
    assert trip["source"] == "schematic"

    swing = rows["swing"]
    assert swing["limit"] == "at least 280 mV"
    assert swing["margin"] == "-8.5 mV"
    assert swing["status"] == "not met"

    assert rows["jitter"]["source"] == "model"
    assert rows["jitter"]["margin"] == "0.167 ps"


def test_samples_give_their_worst():
    rows = rows_of([VALUES])
    quadrature = rows["quadrature"]
    assert quadrature["tt"] == "1.72 (worst of 4 samples)"
    assert quadrature["ss"] == quadrature["ff"] == ""
    assert quadrature["margin"] == "0.28 deg"
    assert quadrature["status"] == "met"

    stretch = rows["quadrature_stretch (stretch)"]
    assert stretch["limit"] == "at most 1 deg"
    assert stretch["margin"] == "-0.72 deg"
    assert stretch["status"] == "not met"


@pytest.mark.parametrize("order", [[1.72, 0.31, 0.05, 0.9], [0.31, 0.05, 0.9, 1.72]])
def test_worst_sample_in_either_order(tmp_path, order):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "".join(f"quadrature,tt sample {n},{v},deg,layout\n" for n, v in enumerate(order)))
    assert rows_of([values])["quadrature"]["tt"] == "1.72 (worst of 4 samples)"


def test_missing_rows_are_not_run():
    rows = rows_of([VALUES])
    assert rows["spur"]["status"] == "not run: the spur bench is not built yet"
    assert rows["spur"]["tt"] == rows["spur"]["margin"] == rows["spur"]["source"] == ""

    rows = rows_of([VALUES], pending=None)
    assert rows["spur"]["status"] == "not run"

    power = rows["power"]
    assert (power["tt"], power["ss"], power["ff"]) == ("29.22", "", "")
    assert power["margin"] == "60.78 mW"


def test_corner_missing_is_not_run_there(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "swing,tt,349.3,mV,layout\nswing,ff,378.6,mV,layout\n")
    swing = rows_of([values])["swing"]
    assert swing["ss"] == "not run"
    assert swing["status"] == "not run at ss: missed at ss"


def test_missing_column_raises(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit\nrange_low,tt,4.9878,GHz\n")
    with pytest.raises(table.TableError, match="netlist"):
        rows_of([values])


@pytest.mark.parametrize("text", ["4.98.7", "", "fast", "nan"])
def test_unparsed_value_raises(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + f"range_low,tt,{text},GHz,layout\n")
    with pytest.raises(table.TableError, match="not a number"):
        rows_of([values])


def test_short_line_raises(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "range_low,tt\n")
    with pytest.raises(table.TableError):
        rows_of([values])


@pytest.mark.parametrize("line", [
    "range_low,tt,4.9,MHz,layout\n",
    "range_low,corner9,4.9,GHz,layout\n",
    "range_low,ss temp=-40.0,4.9,GHz,layout\n",
    "unknown_row,tt,4.9,GHz,layout\n",
    "range_low,tt,4.9,GHz,netlist9\n",
    "quadrature,tt sample 1,0.3,deg,layout\nquadrature,tt sample 2,0.4,deg,layout\n",
])
def test_mismatched_values_raise(tmp_path, line):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + line)
    with pytest.raises(table.TableError):
        rows_of([values])


def test_row_in_two_files_raises(tmp_path):
    first, second = tmp_path / "first.csv", tmp_path / "second.csv"
    first.write_text(HEADER + "power,tt,29.22,mW,layout\n")
    second.write_text(HEADER + "power,tt,29.22,mW,layout\n")
    with pytest.raises(table.TableError, match="also in"):
        rows_of([first, second])


def test_region_between_markers(tmp_path):
    corners, entries = table.build([CONFIG], [VALUES], PENDING)
    text = table.render(corners, entries, "CI run of 0123abc")
    assert text.startswith("Run: CI run of 0123abc.")
    assert "| row | limit | tt | ss | ff | least margin | source | status |" in text

    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# Part\n\nabove\n\n{table.START}\n\nold table\n\n{table.END}\n\nbelow\n")
    table.write_region(datasheet, text)
    written = datasheet.read_text()
    assert "old table" not in written
    assert "| range_low | at most 5.12 GHz | 4.9878 | 4.8819 | 5.0857 |" in written
    assert written.index("above") < written.index(table.START) < written.index("Run:") < written.index(table.END)
    assert written.rstrip().endswith("below")

    datasheet.write_text(f"# Part\n\n{table.END}\n\n{table.START}\n")
    with pytest.raises(table.TableError, match="marker"):
        table.write_region(datasheet, text)


def test_project_configurations_read_whole(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER)
    paths = [ROOT / name for name in table.CONFIGURATIONS]
    corners, entries = table.build(paths, [values], ROOT / "signoff" / "pending")
    assert corners == ["tt", "ss", "ff"]

    with open(ROOT / "signoff" / "driqo.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)["spec"]
    specification = [cells for locked, cells in entries if locked]
    assert [cells["row"].removesuffix(" (stretch)") for cells in specification] == [row["name"] for row in limits]
    rows = {cells["row"]: cells for cells in specification}
    assert rows["phase_noise"]["limit"] == "at most -108 dBc/Hz"
    assert rows["tuning_high"]["limit"] == "at least 5.38 GHz"
    assert all(cells["status"].startswith("not run") for _, cells in entries)
