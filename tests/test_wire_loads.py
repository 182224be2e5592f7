import re
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))

import wire_loads  # noqa: E402

NETLIST = """\
** two cells sharing net names
.subckt first vdd vss a b
*.PININFO vdd:B vss:B a:I b:O
XM1 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 mult=1 m=1
XM3 mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
XM4 b mid vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
XR1 a mid vss sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
XC1 b vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

.subckt second vdd vss a
XM1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
.ends
x1 vdd 0 in out first
"""


def wire_caps(text):
    """Estimated capacitors of every subcircuit, as {cell: {net: femtofarads}}."""
    caps = {}
    cell = None
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:1] == [".subckt"]:
            cell = tokens[1]
            caps[cell] = {}
        elif tokens[:1] == [".ends"]:
            cell = None
        elif tokens and tokens[0].startswith("cwire"):
            assert cell is not None, line
            assert tokens[2] == "vss"
            caps[cell][tokens[1]] = float(re.fullmatch(r"([0-9.]+)f", tokens[3]).group(1))
    return caps


def test_caps_follow_terminal_count():
    caps = wire_caps(wire_loads.add_wire_loads(NETLIST))
    # a has two gates and a resistor end, b three drains and a capacitor plate
    assert caps["first"] == {"a": 3.5, "b": 4.0, "mid": 4.0}
    assert caps["second"] == {"a": 3.0}


def test_netlist_is_kept():
    result = wire_loads.add_wire_loads(NETLIST)
    kept = [line for line in result.splitlines()
            if not line.startswith(("cwire", "* estimated"))]
    assert kept == wire_loads.join_continuations(NETLIST.splitlines())


def test_xschem_netlist(tmp_path):
    target = tmp_path / "level_shifter.spice"
    subprocess.run([sys.executable, str(TOOLS / "wire_loads.py"),
                    str(CASES / "level_shifter.spice"), str(target)], check=True)
    caps = wire_caps(target.read_text())
    assert caps == {"level_shifter": {"in": 3.5, "inb": 3.5, "out": 3.5, "outb": 3.5}}


@pytest.mark.parametrize("netlist", [
    ".subckt cell vdd a\nXM1 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10\n.ends\n",
    ".subckt cell vdd vss a\nXM1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4\n",
    ".subckt cell vdd vss a\nM1 a a vss vss nmos W=4 L=2\n.ends\n",
    "XM1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4\n.ends\n",
])
def test_bad_netlist_is_rejected(netlist):
    with pytest.raises(ValueError):
        wire_loads.add_wire_loads(netlist)


@pytest.mark.parametrize("netlist", [None, "** no cell\nr1 a 0 1k\n",
                                     ".subckt cell vdd a\nr1 a vdd 1k\n.ends\n"])
def test_cli_fails_on_bad_input(tmp_path, netlist):
    source = tmp_path / "cell.spice"
    if netlist is not None:
        source.write_text(netlist)
    target = tmp_path / "loaded.spice"
    result = subprocess.run([sys.executable, str(TOOLS / "wire_loads.py"), str(source),
                             str(target)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not target.exists()
