import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import circuit  # noqa: E402
import headroom_table as headroom  # noqa: E402
from settle import MeasurementError  # noqa: E402

COMMON_MODES = headroom.COMMON_MODES


def case_circuit():
    text = (CASES / "headroom_cells.spice").read_text()
    return circuit.read_circuit([text], top="top", path="xdut")


# CIRCUIT READER

def test_devices_are_flattened_with_their_nets():
    _, devices, _ = case_circuit()
    by_name = {device.name: device for device in devices}
    tail = by_name["xstage.xmtail"]
    assert (tail.drain, tail.gate, tail.source, tail.body) == ("xdut.xstage.tail", "xdut.nb", "vss", "vss")
    follower = by_name["xstage.xload.xmf"]
    assert (follower.drain, follower.gate, follower.source) == ("vdd", "out", "xdut.xstage.xload.src")
    assert follower.top_cell == "stage" and follower.cell == "follower"
    assert by_name["xstage.xmoff"].sizes == {"l": "0.5", "w": "2", "nf": "1"}


def test_device_vectors_name_the_inner_model():
    _, devices, _ = case_circuit()
    by_name = {device.name: device for device in devices}
    assert (by_name["xstage.xmin"].vector("vdsat")
            == "@m.xdut.xstage.xmin.msky130_fd_pr__nfet_g5v0d10v5[vdsat]")
    assert by_name["xstage.xload.mplain"].vector("id") == "@m.xdut.xstage.xload.mplain[id]"


def test_switches_capacitors_and_support_cells_are_left_out():
    _, devices, instances = case_circuit()
    chosen = {device.name for device in circuit.signal_devices(devices, instances)}
    assert chosen == {"xstage.xmtail", "xstage.xmin", "xstage.xload.xmf", "xstage.xload.mplain"}
    enables = circuit.enable_nets(instances)
    assert enables == {"en", "xdut.en_hv", "xdut.en_hvb"}


def test_instance_of_a_missing_cell_fails():
    text = (CASES / "headroom_cells.spice").read_text().replace("xstage vdd vss nb in out en_hvb stage",
                                                                 "xstage vdd vss nb in out en_hvb nocell")
    with pytest.raises(MeasurementError, match="nocell"):
        circuit.read_circuit([text], top="top")


def test_wrong_node_count_fails():
    text = (CASES / "headroom_cells.spice").read_text().replace("xload out vdd vss follower",
                                                                 "xload out vdd follower")
    with pytest.raises(MeasurementError, match="ports"):
        circuit.read_circuit([text], top="top")


def test_circuit_without_shifter_fails():
    text = (CASES / "headroom_cells.spice").read_text().replace(
        "xshift vccd vdd vss en en_hv en_hvb level_shifter", "")
    _, devices, instances = circuit.read_circuit([text], top="top")
    with pytest.raises(MeasurementError, match="level shifter"):
        circuit.signal_devices(devices, instances)


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasurementError):
        circuit.read_subcircuits(".subckt a x y\nr1 x y 1k\n")


# COMMON-MODE WALK

def test_walk_reaches_every_target_in_short_steps():
    steps = list(circuit.walk(1.65, [0.0, 0.2, 1.65, 3.1, 3.3], 0.05))
    values = [value for value, _ in steps]
    reached = [(value, index) for value, index in steps if index is not None]
    assert [index for _, index in reached] == [0, 1, 2, 3, 4]
    assert [value for value, _ in reached] == [0.0, 0.2, 1.65, 3.1, 3.3]
    moves = [abs(later - earlier) for earlier, later in zip([1.65] + values, values)]
    assert max(moves) <= 0.05 + 1e-9
    # 33 steps down, 4 up to 0.2, 29 to mid-supply, 29 to 3.1 and 4 to 3.3
    assert len(steps) == 33 + 4 + 29 + 29 + 4


def test_walk_down_from_a_target_above():
    steps = list(circuit.walk(0.0, [0.1], 0.05))
    assert [round(value, 9) for value, _ in steps] == [0.05, 0.1]


def test_walk_with_no_stride_fails():
    with pytest.raises(MeasurementError):
        list(circuit.walk(0.0, [1.0], 0.0))


# ECHOED ROWS

LOG = """supply 3.3
step 1.6
Note: Transient op started
Note: Transient op finished successfully
step 1.65
point 0 1.65 1.65
dev 0 0 1.5 0.2 1e-05 1.0 0.7
dev 0 1 0.05 0.25 -2e-05 1.1 0.8
step 1.6
Note: Transient op started
point 1 1.6 1.55
dev 1 0 1.4 0.2 1e-05 1.0 0.7
dev 1 1 0.15 0.25 -2e-05 1.1 0.8
"""


def test_rows_and_transient_points_are_read():
    assert circuit.transient_points(LOG) == {1}
    points = circuit.check_walk(LOG, 3.3, [1.65, 1.6])
    assert [row[1] for row in points] == [1.65, 1.6]
    devices = [object(), object()]
    table = circuit.device_table(LOG, devices, ["vds", "vdsat", "id", "vgs", "vth"], 2)
    assert table[1][1]["vds"] == pytest.approx(0.15)
    assert table[0][1]["id"] == pytest.approx(-2e-5)


@pytest.mark.parametrize("damage, pattern", [
    ("dev 1 1 0.15 0.25 -2e-05 1.1 0.8", "dev 1 1 0.15 0.25 -2e-05 1.1"),
    ("dev 1 1 0.15 0.25 -2e-05 1.1 0.8", "dev 1 1 0.15 0.25 -2e-05x 1.1 0.8"),
    ("dev 1 1 0.15 0.25 -2e-05 1.1 0.8", "dev 1 1 nan 0.25 -2e-05 1.1 0.8"),
    ("dev 1 1 0.15 0.25 -2e-05 1.1 0.8", ""),
    ("dev 1 1 0.15 0.25 -2e-05 1.1 0.8", "dev 1 0 0.15 0.25 -2e-05 1.1 0.8"),
])
def test_garbled_device_rows_fail(damage, pattern):
    with pytest.raises(MeasurementError):
        circuit.device_table(LOG.replace(damage, pattern), [object(), object()],
                             ["vds", "vdsat", "id", "vgs", "vth"], 2)


def test_walk_at_another_supply_or_short_of_a_point_fails():
    with pytest.raises(MeasurementError, match="vdd"):
        circuit.check_walk(LOG, 3.0, [1.65, 1.6])
    with pytest.raises(MeasurementError, match="reached"):
        circuit.check_walk(LOG, 3.3, [1.65, 1.6, 0.0])
    with pytest.raises(MeasurementError, match="expected"):
        circuit.check_walk(LOG, 3.3, [1.65, 1.5])


# TABLE

def record_rows(values, vdd=3.3):
    """Rows as the bench writes them; values[device][point] = (vds, vdsat, id)."""
    rows = []
    for label, cm in zip(COMMON_MODES, [0, 0.2, vdd / 2, vdd - 0.2, vdd]):
        for device, points in values.items():
            vds, vdsat, current = points[COMMON_MODES.index(label)]
            rows.append({"corner": "ss_cold", "vdd": vdd, "temp": "-20", "cm": label, "cm_v": cm,
                         "op": "newton", "vin_cm": cm, "vout_cm": vdd / 2, "device": device, "cell": "stage",
                         "polarity": "n", "size": "W 8, L 2, nf 1", "gate": "g", "drain": "d", "source": "s",
                         "vds": vds, "vdsat": vdsat, "id": current, "vgs": 1.0, "vth": 0.8})
    return rows


def write_record(path, rows):
    with open(path, "w", newline="") as target:
        writer = csv.DictWriter(target, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def test_margin_is_vds_less_vdsat_and_counts_reverse_conduction():
    assert headroom.margin_mv({"vds": 0.5, "vdsat": 0.2}) == pytest.approx(300)
    assert headroom.margin_mv({"vds": 0.15, "vdsat": 0.2}) == pytest.approx(-50)
    assert headroom.margin_mv({"vds": -0.5, "vdsat": 0.2}) == pytest.approx(300)


def test_flags_below_100_mv_only():
    rows = record_rows({"xstage.xmin": [(0.31, 0.2, 1e-5)] * 4 + [(0.29, 0.2, 1e-5)],
                        "xstage.xmtail": [(0.5, 0.2, 2e-5)] * 5})
    flagged, excused = headroom.judge(rows, [])
    assert [(row["device"], row["cm"]) for row in flagged] == [("xstage.xmin", "VDD")]
    assert excused == []


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_reason_holds_only_while_the_device_is_nearly_off(order):
    currents = [100e-6, 90e-6, 80e-6, 1e-6, 30e-6]
    if order == "largest last":
        currents = currents[::-1]
    points = [(0.05, 0.2, current) for current in currents]
    rows = record_rows({"xstage.xmtail": points})
    reasons = [{"devices": ["xstage.xmt*"], "share_below": 0.2, "text": "off"}]
    flagged, excused = headroom.judge(rows, reasons)
    assert len(excused) == 1 and abs(excused[0][0]["id"]) == pytest.approx(1e-6)
    assert len(flagged) == 4


def test_reason_limited_to_its_common_modes():
    rows = record_rows({"xstage.xmin": [(0.05, 0.2, 1e-5)] * 5})
    reasons = [{"devices": ["xstage.xmin"], "common_modes": ["0", "0.2"], "text": "pair off"}]
    flagged, excused = headroom.judge(rows, reasons)
    assert [row["cm"] for row, _ in excused] == ["0", "0.2"]
    assert [row["cm"] for row in flagged] == ["VDD/2", "VDD-0.2", "VDD"]


def test_record_round_trip_and_rendered_table(tmp_path):
    rows = record_rows({"xstage.xmin": [(0.31, 0.2, 1e-5)] * 4 + [(0.29, 0.2, 1e-5)],
                        "xstage.xmtail": [(0.5, 0.2, 2e-5)] * 5})
    path = tmp_path / "headroom.csv"
    write_record(path, rows)
    runs = [headroom.read_record(path)]
    text, failures = headroom.render(runs, [], "signoff sim x", "2026-12-25", ["schematic"])
    assert len(failures) == 1
    assert "**90 / 10.0**" in text
    assert "110 / 10.0" in text and "**110" not in text
    assert "on the schematic netlists" in text


@pytest.mark.parametrize("damage", ["missing", "empty", "column", "text", "nan", "short", "point"])
def test_damaged_record_fails(tmp_path, damage):
    rows = record_rows({"xstage.xmin": [(0.31, 0.2, 1e-5)] * 5})
    path = tmp_path / "headroom.csv"
    if damage != "missing":
        if damage == "column":
            rows = [{key: value for key, value in row.items() if key != "vdsat"} for row in rows]
        elif damage == "text":
            rows[2]["vds"] = "0.3x"
        elif damage == "nan":
            rows[2]["id"] = "nan"
        elif damage == "short":
            rows = rows[:-1]
        elif damage == "point":
            rows[4]["cm"] = "VDD/3"
        if damage == "empty":
            path.write_text("")
        else:
            write_record(path, rows)
    with pytest.raises(MeasurementError):
        headroom.read_record(path)


def test_bad_reason_entry_fails(tmp_path):
    path = tmp_path / "reasons.toml"
    path.write_text('[[reason]]\ndevices = ["x"]\ncommon_modes = ["VDD/3"]\ntext = "t"\n')
    with pytest.raises(MeasurementError):
        headroom.read_reasons(path)
    path.write_text('[[reason]]\ndevices = ["x"]\n')
    with pytest.raises(MeasurementError):
        headroom.read_reasons(path)


def test_committed_reasons_are_readable():
    assert headroom.read_reasons(ROOT / "tools" / "headroom_reasons.toml")


def test_netlist_kind_reads_the_run_folder(tmp_path):
    record = tmp_path / "spec" / "headroom" / "ss_cold" / "headroom.csv"
    record.parent.mkdir(parents=True)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "stage.schematic.spice").write_text("")
    assert headroom.netlist_kind(record) == "schematic"
    (tmp_path / "netlists" / "core.spice").write_text("")
    assert headroom.netlist_kind(record) == "not schematic: core.spice"
    for path in (tmp_path / "netlists").iterdir():
        path.unlink()
    with pytest.raises(MeasurementError):
        headroom.netlist_kind(record)


def test_cli_fails_on_a_missing_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "headroom_table.py"), str(tmp_path / "none.csv"),
                             "--reasons", str(ROOT / "tools" / "headroom_reasons.toml"),
                             "--command", "x", "--out", str(tmp_path / "out.rst")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.rst").exists()
