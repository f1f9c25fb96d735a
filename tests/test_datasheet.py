import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
LIMITS = {"gain_error": {"max": 0.5}, "cmfb_phase_margin": {"min": 55},
          "gain_error_mismatch": {"max": 0.5}, "supply_current": {"max": 20}}


def table_rows(lines):
    # list-table rows as lists of cells
    rows, row = [], None
    for line in lines:
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") or line == "     -":
            row.append(line[7:])
    return rows


def test_spread_and_typical():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"))
    rows = [("gain", "gain_error", "dB", "x"), ("cmfb", "cmfb_phase_margin", "°", "x"),
            ("mismatch", "gain_error_mismatch", "dB", "x"), ("supply", "supply_current", "µA", "x")]
    header, *body = table_rows(datasheet.characteristics_table(values, LIMITS, rows, "t"))
    assert header[-1] == "Row"
    gain, cmfb, mismatch, supply = body
    assert gain[2:5] == ["0.067", "0.067", "0.136"]
    # typical margin is the worst code at tt
    assert cmfb[2:5] == ["76.0", "79.1", "80.2"]
    assert cmfb[6] == "ff_85c_1v62, tt"
    assert mismatch[2:5] == ["0.096", "", "0.115"]
    assert mismatch[6] == "2 mismatch samples at tt"
    assert supply[2:5] == ["", "8.80", ""]


def test_two_sided_limit_has_no_typical(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "output_offset,tt code=10 sample 2,-12.5,mV,schematic\n"
                    "output_offset,tt code=0 sample 1,7.25,mV,schematic\n")
    values = datasheet.read_values(str(path))
    limits = {"output_offset": {"min": -50, "max": 50}}
    header, offset = table_rows(datasheet.characteristics_table(
        values, limits, [("offset", "output_offset", "mV", "x")], "t"))
    assert offset[2:5] == ["-12.5", "", "7.25"]
    assert offset[6] == "2 mismatch samples at tt, codes 0 and 10"


@pytest.mark.parametrize("order", [1, -1])
def test_samples_give_no_typical(tmp_path, order):
    # the worst sample at tt is not a typical figure, whichever order the run lists them in
    records = ["psrr_100hz,tt code=0 sample 1,81.4,dB,schematic",
               "psrr_100hz,tt code=0 sample 2,127.0,dB,schematic",
               "psrr_100hz,tt code=10 sample 1,90.5,dB,schematic",
               "psrr_100hz,tt code=10 sample 2,84.2,dB,schematic"][::order]
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(records) + "\n")
    values = datasheet.read_values(str(path))
    header, psrr = table_rows(datasheet.characteristics_table(
        values, {"psrr_100hz": {"min": 60}}, [("psrr", "psrr_100hz", "dB", "x")], "t"))
    assert psrr[2:5] == ["81.4", "", "127"]
    assert psrr[6] == "2 mismatch samples at tt, codes 0 and 10"


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_error,tt,n/a,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(path))


def test_missing_run_fails(tmp_path):
    assert datasheet.main(["--run", str(tmp_path), "--out", str(tmp_path / "doc"), "--table-only"]) == 1


def readme_rows():
    rows = {}
    with open(os.path.join(ROOT, "README.md")) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            match = re.fullmatch(r"`(\w+)`", cells[-1]) if len(cells) > 4 else None
            if match:
                rows[match.group(1)] = cells
    return rows


def test_readme_agrees_with_datasheet():
    with open(os.path.join(ROOT, "doc", "characteristics.rst")) as handle:
        table = table_rows(handle.read().splitlines())
    limits = datasheet.read_limits(os.path.join(ROOT, "signoff", "dewpa.limits.toml"),
                                   os.path.join(ROOT, "signoff", "dewpa.toml"))
    sheet = {row[-1].strip("`"): row for row in table if row[-1].startswith("``")}
    readme = readme_rows()
    assert readme, "README has no results table with row names"
    for name, cells in readme.items():
        assert name in sheet, f"README row {name} is not in the datasheet"
        low, typical, high = sheet[name][2:5]
        worst = low if "min" in limits[name] else high
        # README: figure, specification, typical, worst, where, source, row
        first = [re.match(r"-?[0-9.]*", cell).group(0) for cell in cells[2:4]]
        assert first == [typical, worst], f"{name}: README {first}, datasheet {[typical, worst]}"


@pytest.mark.parametrize("order", [1, -1])
def test_offset_mean_and_sigma(tmp_path, order):
    records = ['output_offset,"tt code=10, 3sigma of 32 samples",-30.0,mV,schematic',
               'output_offset,"tt code=10, 3sigma of 32 samples",24.0,mV,schematic',
               'output_offset,"tt code=0, 3sigma of 32 samples",-10.0,mV,schematic',
               'output_offset,"tt code=0, 3sigma of 32 samples",14.0,mV,schematic'][::order]
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(records) + "\n")
    header, code0, code10 = table_rows(datasheet.offset_table(datasheet.read_values(str(path))))
    assert code0 == ["0", "32", "2", "4", "-10", "14"]
    assert code10 == ["10", "32", "-3", "9", "-30", "24"]


def test_offset_needs_both_bounds(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'output_offset,"tt code=10, 3sigma of 32 samples",-30.0,mV,schematic\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_table(datasheet.read_values(str(path)))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_table({})


def test_offset_garbled_place_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_table({"output_offset": [("tt code=10 sample 3", 1.0)]})
