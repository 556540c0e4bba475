"""The array's Liberty in OpenSTA and Yosys, as a chip team reads it"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wiscell.measure.liberty import read_arcs
from wiscell.views.liberty import CORNERS, file_name

ROOT = Path(__file__).resolve().parent.parent
PORTS = ([f"WL{row}" for row in range(8)] + ["PRE_B", "EQ_B", "DR_B", "WE"] + [f"DIN{c}" for c in range(8)]
         + [f"DOUT{c}" for c in range(8)])

# (related pin, DOUT pin, input transition ns, load pF): on the grid's slew between its loads, and between both
POINTS = (("WL0", "DOUT0", 0.06, 0.005), ("WL7", "DOUT7", 0.3, 0.027), ("PRE_B", "DOUT3", 0.3, 0.027))


def tool(name: str) -> str:
    found = shutil.which(name)
    assert found, f"{name} is not installed"
    return found


def top_netlist(path: Path) -> None:
    """A top level that places the array with every signal pin on a port of its own."""
    lines = ["module top (" + ", ".join(p.lower() for p in PORTS) + ");"]
    lines += [f"  {'output' if p.startswith('DOUT') else 'input'} {p.lower()};" for p in PORTS]
    lines += ["  wiscell_array8x8 array (" + ", ".join(f".{p}({p.lower()})" for p in PORTS) + ");", "endmodule"]
    path.write_text("\n".join(lines) + "\n")


def opensta_values(library: Path, tmp_path: Path, related: str, pin: str, slew: float, load: float) -> list:
    """The table values that OpenSTA's delay calculation prints for one arc: delay, then slew (ns)."""
    top_netlist(tmp_path / "top.v")
    script = tmp_path / "dcalc.tcl"
    script.write_text("\n".join([
        f"read_liberty {library}", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
        f"set_input_transition {slew} [get_ports {related.lower()}]",
        f"set_load {load} [get_ports {pin.lower()}]",
        f"report_dcalc -from array/{related} -to array/{pin} -digits 5", "exit", ""]))
    done = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = [float(v) for v in re.findall(r"Table value = ([0-9.eE+-]+)", done.stdout)]
    assert len(values) == 2, done.stdout
    return values


@pytest.mark.parametrize("where", CORNERS, ids=[where.name for where in CORNERS])
def test_opensta_reads_the_tables_as_the_stand_in_bench_does(where, tmp_path):
    library = ROOT / "liberty" / file_name(where)
    arcs = {(arc.related, arc.pin): arc for arc in read_arcs(library)}
    for related, pin, slew, load in POINTS:
        delay, transition = opensta_values(library, tmp_path, related, pin, slew, load)
        tables = arcs[(related, pin)].tables
        edge = "fall" if related == "PRE_B" else "rise"
        ours = (tables[f"cell_{edge}"].at(slew, load), tables[f"{edge}_transition"].at(slew, load))
        print(f"{where.name} {related} to {pin} at {slew} ns and {load} pF: OpenSTA {delay:.5f} and {transition:.5f} "
              f"ns, the bench's reader {ours[0]:.5f} and {ours[1]:.5f} ns")
        assert delay == pytest.approx(ours[0], abs=1e-5) and transition == pytest.approx(ours[1], abs=1e-5)


def test_yosys_links_the_array_from_its_liberty(tmp_path):
    top_netlist(tmp_path / "top.v")
    library = ROOT / "liberty" / file_name(CORNERS[0])
    commands = f"read_liberty -lib {library}; read_verilog {tmp_path / 'top.v'}; hierarchy -check -top top; stat"
    done = subprocess.run([tool("yosys"), "-p", commands], capture_output=True, text=True, timeout=120)
    print(done.stdout[-400:])
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"\b1\s+wiscell_array8x8\b", done.stdout)


def test_each_model_path_delay_is_the_largest_entry_of_its_arc_in_the_liberty_files():
    libraries = [read_arcs(ROOT / "liberty" / file_name(where)) for where in CORNERS]
    largest = {}
    for arcs in libraries:
        for arc in arcs:
            table = arc.tables["cell_fall" if arc.related == "PRE_B" else "cell_rise"]
            value = max(max(row) for row in table.values_ns)
            largest[(arc.related, arc.pin)] = max(largest.get((arc.related, arc.pin), 0.0), value)
    model = (ROOT / "verilog" / "wiscell_array8x8.v").read_text()
    paths = re.findall(r"\((?:posedge|negedge) (\w+) \*> \((DOUT\d) : 1'b[x0]\)\) = ([0-9.]+);", model)
    print(f"{len(paths)} path delays in the model, {len(largest)} arcs in the Liberty files")
    assert len(paths) == len(largest) == 72
    for related, pin, delay in paths:
        assert float(delay) == pytest.approx(largest[(related, pin)], abs=5e-6), (related, pin)
    for name, pins in (("WL_TO_DOUT", lambda r: r != "PRE_B"), ("PREB_TO_DOUT", lambda r: r == "PRE_B")):
        shown = float(re.search(rf"localparam real {name} = ([0-9.]+);", model).group(1))
        slowest = max(v for (r, _), v in largest.items() if pins(r))
        print(f"{name} {shown} ns against the slowest path {slowest} ns")
        assert 0 <= shown - slowest < 1e-3
