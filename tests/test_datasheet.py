import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_values_by_row(tmp_path):
    path = write(tmp_path, HEADER + "ugf,tt,56.7,MHz,schematic\nugf,ss_hot,41.7,MHz,schematic\n")
    assert datasheet.read_values(path)["ugf"] == [("tt", 56.7, "MHz", "schematic"),
                                                  ("ss_hot", 41.7, "MHz", "schematic")]


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + "ugf,tt,fast,MHz,schematic\n",
    HEADER + "ugf,tt,nan,MHz,schematic\n",
    "name,where,value\nugf,tt,1\n",
])
def test_bad_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path / "absent.csv"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit(order):
    entries = [("tt", 56.7, "MHz", "s"), ("ss_hot", 41.7, "MHz", "s")][::order]
    assert datasheet.pick_worst({"min": 40}, entries)[0] == "ss_hot"
    assert datasheet.pick_worst({"max": 100}, entries)[0] == "tt"


def test_typical_takes_the_worst_tt_entry():
    entries = [("tt source_share=0", 356.0, "ns", "s"), ("tt source_share=1", 399.0, "ns", "s"),
               ("ss_hot source_share=1", 422.0, "ns", "s")]
    assert datasheet.typical({"max": 500}, entries)[1] == 399.0
    assert datasheet.typical({"max": 500}, entries[2:]) is None


def test_limit_and_status():
    spec = {"name": "ugf", "min": 40, "unit": "MHz"}
    assert datasheet.limit_text(spec) == "at least 40 MHz"
    assert datasheet.status(spec, 41.7) == "met"
    assert datasheet.status(spec, 39.9) == "missed"
    assert datasheet.status(dict(spec, stretch=True), 39.9) == "open (stretch)"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit_text({"name": "bare"})


def test_table_needs_its_markers(tmp_path):
    path = write(tmp_path, "Datasheet\n=========\n\nno markers\n", "datasheet.rst")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_table(path, "table\n", "note")
    path = write(tmp_path, f"Head\n\n{datasheet.TABLE_START}\nold\n{datasheet.TABLE_END}\ntail\n",
                 "marked.rst")
    datasheet.replace_table(path, "new table\n", "note")
    text = open(path).read()
    assert "new table" in text and "old" not in text and text.endswith("tail\n")


PARAMETERS = """localparam int TABLE_POINTS = 3;
localparam real TABLE_STEP = 5.000000e-01;  // V
function automatic real table_gm(input int index);  // S
  case (index)
    0: return 2.0e-04;
    1: return 2.5e-04;
    2: return 2.2e-04;
    default: return 2.2e-04;
  endcase
endfunction
"""


def test_gm_table_from_the_model_parameters(tmp_path):
    path = write(tmp_path, PARAMETERS, "parameters.svh")
    table = datasheet.read_gm_table(path)
    assert [cm for cm, _ in table] == [0.0, 0.5, 1.0]
    assert [round(gm, 6) for _, gm in table] == [200.0, 250.0, 220.0]


@pytest.mark.parametrize("text", [
    PARAMETERS.replace("TABLE_STEP", "TABLE_PITCH"),
    PARAMETERS.replace("    1: return 2.5e-04;\n", ""),
    "",
])
def test_bad_gm_table_fails(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_gm_table(write(tmp_path, text, "parameters.svh"))


def test_printed_figures(tmp_path):
    path = write(tmp_path, "parameters: gm at vocm 241.1 uS\nugf_mhz = 59.0125\nwake_ns = 396.7\n",
                 "command.log")
    assert datasheet.read_printed(path) == {"ugf_mhz": 59.0125, "wake_ns": 396.7}


def test_model_figure_missing_at_a_corner_fails(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        names = [name for name, *_ in datasheet.MODEL_FIGURES]
        if corner == "ss_hot":
            names = names[1:]
        (folder / "command.log").write_text("".join(f"{name} = 1.5\n" for name in names))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_rows(str(tmp_path))
    (tmp_path / "model" / "ss_hot" / "command.log").write_text(
        "".join(f"{name} = 2.5\n" for name, *_ in datasheet.MODEL_FIGURES))
    lines = datasheet.model_rows(str(tmp_path))
    assert lines[0][3:] == ["1.5", "1.5", "2.5", "1.5", "1.5"]


def test_run_folder_from_where():
    assert datasheet.run_folder("ss_hot low_cycles=1.0") == "ss_hot_low_cycles_1.0"
    assert datasheet.run_folder("tt") == "tt"
