"""xschem symbols of the listed cells, and the column's testbench netlisted by xschem and simulated by ngspice

xschem and ngspice must be installed and PDK_ROOT must hold sky130A: a missing tool fails, never skips.
Everything that xschem and ngspice write stays in pytest's temporary folders: each run gets a HOME of its own
with an empty .xschem (without one xschem can exit 1 with no netlist), an rcfile that sets
XSCHEM_LIBRARY_PATH, and undo_type memory (runs started together can fail without it).
"""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from wiscell import cli
from wiscell.cells import LISTED, catalogue
from wiscell.geometry import Box, Pin
from wiscell.primitives.bitcell import Bitcell
from wiscell.tech import MET1
from wiscell.views import xschem
from wiscell.views.spice import Subcircuit
from wiscell.views.xschem import SymbolError

TESTBENCH = "xschem/wiscell_column16_tb.sch"
COLUMN = "wiscell_column16"
# The netlists that the testbench includes: the column's and those of the cells it instantiates
COLUMN_CELLS = ("wiscell_bitcell", "wiscell_precharge", "wiscell_write_driver", "wiscell_sense_inverter",
                "wiscell_bitline_pullup", COLUMN)
STORED_ONE = "v(x1.xr15.q)=1.8 v(x1.xr15.qb)=0"
STORED_ZERO = "v(x1.xr15.q)=0 v(x1.xr15.qb)=1.8"


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"missing tool: {name} (CI installs it; see .ci/run)")
    return path


def cells() -> dict:
    return {cell.name: cell for cell in catalogue()}


def run_xschem(folder: Path, library: Path, *args) -> subprocess.CompletedProcess:
    """Run xschem headless in folder, with a HOME, rcfile and log of its own there."""
    folder.mkdir(parents=True, exist_ok=True)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = folder / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH {}\n"
                      f"append XSCHEM_LIBRARY_PATH {{:{library}}}\n"
                      "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n")
    command = [tool("xschem"), "-q", "-x", "--rcfile", str(rcfile), "-l", str(folder / "xschem.log"),
               "--tcl", "set undo_type memory", *args]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)),
                          capture_output=True, text=True, timeout=300)
    log = folder / "xschem.log"
    print(f"xschem exit {done.returncode}; log:\n{log.read_text() if log.is_file() else '(none)'}{done.stderr}")
    return done


def netlist_testbench(folder: Path, library: Path, testbench: Path) -> str:
    """xschem's SPICE netlist of the testbench, written into folder/netlist."""
    out = folder / "netlist"
    out.mkdir(parents=True, exist_ok=True)
    done = run_xschem(folder, library, "-n", "-s", "-o", str(out), str(testbench))
    path = out / f"{testbench.stem}.spice"
    assert done.returncode == 0, f"xschem exit {done.returncode}"
    assert path.is_file(), "xschem wrote no netlist"
    text = path.read_text()
    assert "IS MISSING" not in text
    return text


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory, root):
    """The testbench's netlist, from the repository's symbols; the repository's xschem/ must not change."""
    before = sorted((root / "xschem").iterdir())
    folder = tmp_path_factory.mktemp("xschem_tb")
    text = netlist_testbench(folder, root / "xschem", root / TESTBENCH)
    assert sorted((root / "xschem").iterdir()) == before, "xschem wrote into the repository's xschem/"
    return folder, text


# The listed cells


def test_listed_cells_are_the_configuration(root):
    config = tomllib.loads((root / "signoff/wiscell.toml").read_text())
    listed = list(config["library"]["cells"]) + [cell["name"] for cell in config["cell"]]
    print("signoff/wiscell.toml lists", ", ".join(listed))
    assert list(LISTED) == listed
    assert set(LISTED) <= set(cells())


# (a) every listed cell's symbol: pins in port order, each on its side


@pytest.mark.parametrize("name", LISTED)
def test_symbol_pins_in_port_order_and_sides(name):
    cell = cells()[name]
    netlist, drawing = cell.netlist(), cell.layout()
    text = xschem.text(netlist, drawing)
    pins = xschem.read_pins(text)
    x0, y0, x1, y1 = xschem.read_body(text)
    print(f"{name}: {len(pins)} pins in the order {' '.join(pin[0] for pin in pins)}")
    assert [pin[0] for pin in pins] == list(netlist.ports)

    kinds = {pin.name: (pin.direction, pin.use) for pin in drawing.pins}
    outputs_y = [y for pin_name, _, _, y in pins if kinds[pin_name] == ("OUTPUT", "SIGNAL")]
    for pin_name, direction, x, y in pins:
        layout_direction, use = kinds[pin_name]
        assert direction == {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}[layout_direction], pin_name
        assert x % 10 == 0 and y % 10 == 0, f"{pin_name} is off xschem's 10 grid"
        if use == "POWER":
            assert y < y0 and x0 < x < x1, f"{pin_name} is not on top"
        elif use == "GROUND":
            assert y > y1 and x0 < x < x1, f"{pin_name} is not at the bottom"
        elif layout_direction == "INPUT":
            assert x < x0 and y0 < y < y1, f"{pin_name} is not on the left"
        else:
            assert x > x1 and y0 < y < y1, f"{pin_name} is not on the right"
            if layout_direction == "INOUT":
                assert all(y > output for output in outputs_y), f"{pin_name} is not below the outputs"
        assert f"T {{{pin_name}}} " in text, f"{pin_name} is not shown"

    lines = text.splitlines()
    assert lines[0] == f"v {{xschem version={xschem.XSCHEM_VERSION} file_version={xschem.FILE_VERSION}"
    assert "generated by wiscell's xschem writer" in lines[1]
    assert f"T {{{name}}} " in text
    assert "K {type=subcircuit" in lines
    assert 'format="@name @pinlist @symname"' in lines


def test_generated_note_survives_xschem(tmp_path, root):
    """xschem keeps the text after the version in the v record: load a symbol, save it, and read it back."""
    saved = tmp_path / "saved.sym"
    done = run_xschem(tmp_path, root / "xschem", "--command",
                      f"xschem load {{{root / 'xschem' / COLUMN}.sym}}; xschem saveas {{{saved}}} symbol")
    assert done.returncode == 0
    assert saved.is_file(), "xschem saved nothing"
    text = saved.read_text()
    print(text.splitlines()[:3])
    for line in xschem.generated_note(COLUMN):
        assert line in text.splitlines()[1:4]
    assert [pin[0] for pin in xschem.read_pins(text)] == list(cells()[COLUMN].netlist().ports)


# (b) the committed symbols equal a fresh build


def test_committed_symbols_equal_fresh_build(tmp_path, root):
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    built = sorted(path.name for path in (tmp_path / "xschem").glob("*.sym"))
    committed = sorted(path.name for path in (root / "xschem").glob("*.sym"))
    print(f"built {len(built)} symbols, {len(committed)} committed")
    assert built == sorted(f"{name}.sym" for name in LISTED), "a symbol for each listed cell and no other"
    assert committed == built
    for name in built:
        assert (root / "xschem" / name).read_text() == (tmp_path / "xschem" / name).read_text(), \
            f"xschem/{name} differs from a fresh build: run make views"


def test_build_of_an_unlisted_cell_writes_no_symbol(tmp_path, monkeypatch):
    # Every cell that make builds is listed, so the case takes the pair off a copy of the list.
    monkeypatch.setattr(cli, "LISTED", tuple(name for name in LISTED if name != "wiscell_pair"))
    assert cli.main(["build", "--out", str(tmp_path), "wiscell_pair", "wiscell_bitcell"]) == 0
    assert sorted(path.name for path in (tmp_path / "xschem").iterdir()) == ["wiscell_bitcell.sym"]


# (c) xschem netlists the testbench with the column's nets in port order


def test_testbench_instance_lists_nets_in_port_order(netlisted):
    _, text = netlisted
    line = xschem.instance_line(text, "x1")
    print("instance line:", line)
    ports = cells()[COLUMN].netlist().ports
    assert xschem.check_instance(line, COLUMN, ports) == list(ports)


def test_pin_box_order_sets_the_instance_order(tmp_path, root):
    """The order of the pin boxes, not their places, orders xschem's @pinlist: with the boxes of BL and BLB
    swapped in the file and left where they stand, the instance lists BLB before BL and the check fails."""
    library = tmp_path / "library"
    shutil.copytree(root / "xschem", library)
    symbol = library / f"{COLUMN}.sym"
    lines = symbol.read_text().splitlines()
    bl = next(i for i, line in enumerate(lines) if line.startswith("B 5") and "{name=BL " in line)
    blb = next(i for i, line in enumerate(lines) if line.startswith("B 5") and "{name=BLB " in line)
    lines[bl], lines[blb] = lines[blb], lines[bl]
    symbol.write_text("\n".join(lines) + "\n")
    text = netlist_testbench(tmp_path, library, library / Path(TESTBENCH).name)
    line = xschem.instance_line(text, "x1")
    print("instance line with the boxes swapped:", line)
    with pytest.raises(SymbolError, match="net 23 is BLB where port BL stands; net 24 is BL where port BLB stands"):
        xschem.check_instance(line, COLUMN, cells()[COLUMN].netlist().ports)


# (d) ngspice reads the stored 1 on the netlisted testbench


def simulate(folder: Path, netlist: str, name: str) -> dict:
    """Run ngspice in folder, which holds build/spice, and return its meas results."""
    path = folder / f"{name}.spice"
    path.write_text(netlist)
    home = folder / "home"
    home.mkdir(exist_ok=True)
    command = [tool("ngspice"), "-b", path.name]
    print("running", " ".join(command), "in", folder)
    done = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)),
                          capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exit {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    print(name, figures)
    return figures


@pytest.fixture(scope="module")
def simulation_folder(netlisted):
    folder, _ = netlisted
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not os.environ.get("PDK_ROOT") or not kit.is_file():
        pytest.fail(f"missing process kit: {kit} (set PDK_ROOT)")
    assert cli.main(["build", "--out", str(folder / "build"), *COLUMN_CELLS]) == 0
    return folder


def test_testbench_includes_the_column_and_its_cells(netlisted, simulation_folder):
    _, text = netlisted
    included = re.findall(r'^\.include "build/spice/(\w+)\.spice"$', text, re.MULTILINE)
    column = (simulation_folder / "build/spice" / f"{COLUMN}.spice").read_text()
    instantiated = {line.split()[-1] for line in column.splitlines() if line.startswith("X")}
    print("included", included, "instantiated", sorted(instantiated))
    assert sorted(included) == sorted(instantiated | {COLUMN})
    assert '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt' in text
    assert "set num_threads=1" in text


def check_read(figures: dict, stored: int) -> None:
    """DOUT low before the word-line rises, and the stored bit 50 ps before it falls (0.9 or 0.1 of VDD)."""
    vdd = figures["vdd_sample"]
    if figures["dout_before"] > 0.1 * vdd:
        raise AssertionError(f"DOUT is {figures['dout_before']:.4f} V before the read, above 0.1 VDD")
    dout = figures["dout_sample"]
    if stored == 1 and dout < 0.9 * vdd:
        raise AssertionError(f"DOUT is {dout:.4f} V at the sample, below 0.9 VDD = {0.9 * vdd:.4f} V: no 1")
    if stored == 0 and dout > 0.1 * vdd:
        raise AssertionError(f"DOUT is {dout:.4f} V at the sample, above 0.1 VDD = {0.1 * vdd:.4f} V: no 0")


def test_testbench_reads_the_stored_one(netlisted, simulation_folder):
    _, text = netlisted
    assert text.count(STORED_ONE) == 1
    figures = simulate(simulation_folder, text, "read_one")
    check_read(figures, 1)
    assert figures["q15_end"] > 0.9 * figures["vdd_sample"] and figures["qb15_end"] < 0.1 * figures["vdd_sample"], \
        "row 15 lost its 1"


def test_testbench_with_a_stored_zero_reads_no_one(netlisted, simulation_folder):
    """The same deck with row 15 set to 0: DOUT stays low, and the check of a 1 fails on it."""
    _, text = netlisted
    figures = simulate(simulation_folder, text.replace(STORED_ONE, STORED_ZERO), "read_zero")
    check_read(figures, 0)
    with pytest.raises(AssertionError, match="below 0.9 VDD"):
        check_read(figures, 1)


# (e) cases that must fail


def broken(ports, extra_pins=()):
    """A bitcell whose port list or layout pins are changed."""
    drawing = Bitcell().layout()
    drawing = replace(drawing, pins=list(drawing.pins) + list(extra_pins))
    return SimpleNamespace(name="wiscell_bitcell", ports=tuple(ports)), drawing


def test_port_without_layout_pin_fails():
    netlist, drawing = broken(("BL", "BLB", "WL", "VDD", "VSS", "Q"))
    with pytest.raises(SymbolError, match="port Q has no layout pin"):
        xschem.text(netlist, drawing)


def test_duplicated_port_fails():
    netlist, drawing = broken(("BL", "BLB", "WL", "BL", "VDD", "VSS"))
    with pytest.raises(SymbolError, match="port BL stands more than once"):
        xschem.text(netlist, drawing)


def test_layout_pin_without_port_fails():
    netlist, drawing = broken(("BL", "BLB", "VDD", "VSS"))
    with pytest.raises(SymbolError, match="layout pin WL is no port"):
        xschem.text(netlist, drawing)


def test_pin_shapes_that_disagree_fail():
    netlist, drawing = broken(("BL", "BLB", "WL", "VDD", "VSS"), [Pin("WL", MET1, Box(0, 0, 100, 100), "OUTPUT")])
    with pytest.raises(SymbolError, match="the shapes of pin WL disagree"):
        xschem.text(netlist, drawing)


def test_layout_of_another_cell_fails():
    netlist, drawing = broken(("BL", "BLB", "WL", "VDD", "VSS"))
    with pytest.raises(SymbolError, match="wiscell_tap: the layout is named wiscell_bitcell"):
        xschem.text(SimpleNamespace(name="wiscell_tap", ports=netlist.ports), drawing)


def test_empty_port_list_fails():
    netlist, drawing = broken(())
    with pytest.raises(SymbolError, match="has no ports"):
        xschem.text(netlist, drawing)


class GarbledCell:
    """A listed cell whose subcircuit has a port that the layout lacks."""

    name = "wiscell_bitcell"

    def layout(self):
        return Bitcell().layout()

    def netlist(self):
        return Subcircuit(self.name, ("BL", "BLB", "WL", "VDD", "VSS", "Q"), ())


def test_build_with_a_garbled_listed_cell_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "catalogue", lambda: [GarbledCell()])
    assert cli.main(["build", "--out", str(tmp_path)]) == 1
    assert "wiscell_bitcell: port Q has no layout pin" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_swapped_nets_fail(netlisted):
    _, text = netlisted
    line = xschem.instance_line(text, "x1")
    words = line.split()
    words[23], words[24] = words[24], words[23]     # BL and BLB, ports 23 and 24
    print("swapped:", " ".join(words))
    with pytest.raises(SymbolError, match="net 23 is BLB where port BL stands; net 24 is BL where port BLB stands"):
        xschem.check_instance(" ".join(words), COLUMN, cells()[COLUMN].netlist().ports)


def test_short_or_foreign_instance_line_fails():
    ports = cells()[COLUMN].netlist().ports
    with pytest.raises(SymbolError, match="lists 25 nets, and wiscell_column16 has 26 ports"):
        xschem.check_instance("x1 " + " ".join(ports[:-1]) + " wiscell_column16", COLUMN, ports)
    with pytest.raises(SymbolError, match="is no instance of wiscell_column16"):
        xschem.check_instance("x1 " + " ".join(ports) + " wiscell_array8x8", COLUMN, ports)
    with pytest.raises(SymbolError, match="the netlist has no instance x2"):
        xschem.instance_line("x1 a b c\n", "x2")
