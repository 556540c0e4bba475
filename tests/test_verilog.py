"""Behavioural Verilog models, simulated with Icarus Verilog"""

import importlib.util
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from wiscell import cli
from wiscell.cells import catalogue
from wiscell.measure.column import SAMPLE_BEFORE
from wiscell.measure.curves import MeasureError
from wiscell.measure.pattern import COLUMNS, ROWS, plan, schedule, stored
from wiscell.measure.timing import CHECKS, published, read_table
from wiscell.views import liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/timing/checks.csv"
NAMES = ("wiscell_column16", "wiscell_array8x8")

# Just past and just inside a limit, ps
MARGIN = 2


def load_deck_writer():
    spec = importlib.util.spec_from_file_location("pattern_deck", ROOT / "benches/pattern_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cells() -> dict:
    return {cell.name: cell for cell in catalogue() if cell.name in NAMES}


CELLS = cells()
LIMITS = {key: found.value_ps for key, found in published(read_table(TABLE)).items()}


@pytest.fixture(scope="session")
def iverilog() -> str:
    found = shutil.which("iverilog")
    if found is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be installed to simulate the models (apt-get install iverilog)")
    return found


@pytest.fixture(scope="session")
def committed_models() -> dict:
    """{cell name: the committed model}, which make views writes from the committed timing table."""
    found = {name: ROOT / "verilog" / f"{name}.v" for name in NAMES}
    missing = [str(path) for path in found.values() if not path.is_file()]
    if missing:
        pytest.fail(f"no committed model {', '.join(missing)}: run make views")
    return found


@pytest.fixture(scope="session")
def models(tmp_path_factory) -> dict:
    """{cell name: model file}, generated from the made-up table."""
    folder = tmp_path_factory.mktemp("verilog")
    views = [(cell, cell.layout(), cell.netlist()) for cell in CELLS.values()]
    found = {}
    for name, text in verilog.models(views, TABLE).items():
        found[name] = folder / f"{name}.v"
        found[name].write_text(text)
        print(f"generated {found[name]}")
    return found


# Benches


@dataclass
class Bench:
    """Input edges, DOUT samples and cell probes of one run, in ps; it writes the testbench and runs it."""
    cell: str
    edges: list = field(default_factory=list)      # (time, port, level)
    samples: list = field(default_factory=list)    # (time, label)
    probes: list = field(default_factory=list)     # (time, label, row)
    extra: list = field(default_factory=list)      # further lines of the testbench

    def __post_init__(self):
        ports = CELLS[self.cell].netlist().ports
        self.ports = ports
        self.outputs = [port for port in ports if port.startswith("DOUT")]
        self.inputs = [port for port in ports if re.fullmatch(r"WL\d+|PRE_B|EQ_B|DR_B|WE|DIN\d*", port)]

    def set(self, time: int, port: str, level) -> None:
        if port not in self.inputs:
            raise ValueError(f"{self.cell} has no input {port}")
        self.edges.append((time, port, level))

    def text(self) -> str:
        """The testbench: standby at time 0, then the edges, with every DOUT change logged."""
        standby = {port: 0 for port in self.inputs}
        standby.update({"EQ_B": 1, "DR_B": 1})
        lines = ["`timescale 1ns/1ps", "module bench;"]
        lines += [f"    reg {port};" for port in self.inputs]
        lines += ["    reg vdd_level, vss_level;", "    wire VDD = vdd_level;", "    wire VSS = vss_level;"]
        lines += [f"    wire {port};" for port in self.ports if port not in self.inputs and port not in ("VDD", "VSS")]
        lines.append(f"    wire [{len(self.outputs) - 1}:0] dout = {{{', '.join(reversed(self.outputs))}}};")
        lines.append(f"    {self.cell} dut ({', '.join(self.ports)});")
        lines.append('    always @(dout) $display("dout %0.3f %b", $realtime, dout);')
        lines += ["    initial begin", "        vdd_level = 1'b1;", "        vss_level = 1'b0;"]
        lines += [f"        {port} = 1'b{level};" for port, level in standby.items()]
        now = 0
        for time, port, level in sorted(self.edges, key=lambda edge: edge[0]):
            if time > now:
                lines.append(f"        #{(time - now) / 1000:.3f};")
                now = time
            lines.append(f"        {port} = 1'b{level};")
        lines.append("    end")
        now = 0
        lines.append("    initial begin")
        events = sorted([(t, "sample", label, None) for t, label in self.samples]
                        + [(t, "probe", label, row) for t, label, row in self.probes], key=lambda event: event[0])
        for time, kind, label, row in events:
            if time > now:
                lines.append(f"        #{(time - now) / 1000:.3f};")
                now = time
            if kind == "sample":
                lines.append(f'        $display("sample {label} %b", dout);')
            else:
                lines.append(f'        $display("probe {label} %0d %b", {row}, dut.memory[{row}]);')
        end = max([time for time, _, _ in self.edges] + [now]) + 5000
        lines += [f"        #{(end - now) / 1000:.3f};", "        $finish;", "    end"]
        lines += self.extra
        lines.append("endmodule")
        return "\n".join(lines) + "\n"

    def run(self, folder: Path, model: Path, specify: bool = False, sdf: Path = None) -> "Run":
        bench = folder / f"bench_{self.cell}{'_specify' if specify else ''}.v"
        text = self.text()
        if sdf is not None:
            annotate = f'    initial $sdf_annotate("{sdf}", dut);\n'
            text = text.replace(f"    {self.cell} dut (", f"{annotate}    {self.cell} dut (")
        bench.write_text(text)
        program = bench.with_suffix(".vvp")
        flags = ["-gspecify"] if specify else []
        print(f"compiling {model.name} with {bench.name}{' under -gspecify' if specify else ''}")
        compiled = subprocess.run(["iverilog", *flags, "-o", str(program), str(bench), str(model)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            pytest.fail(f"iverilog failed:\n{compiled.stderr}")
        ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
        if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
            pytest.fail(f"vvp failed:\n{ran.stdout}\n{ran.stderr}")
        return Run(ran.stdout, len(self.outputs))


# Lines that a run prints: DOUT changes, samples, probes, the model's losses and the end
KNOWN = re.compile(r"(dout|sample|probe) \S+ .*|bench\.dut: .* ns: .*|.*\$finish called at \d+ \(1ps\)")


@dataclass
class Run:
    output: str
    columns: int

    def __post_init__(self):
        unknown = [line for line in self.output.splitlines() if not KNOWN.fullmatch(line)]
        if unknown:
            pytest.fail(f"the run printed lines that the test does not read: {unknown[:3]}")

    def samples(self) -> dict:
        """{label: DOUT bits, column 0 first}"""
        return {label: bits[::-1] for label, bits in re.findall(r"^sample (\S+) ([01xz]+)$", self.output, re.M)}

    def probes(self) -> dict:
        """{(label, row): cell bits, column 0 first}"""
        return {(label, int(row)): bits[::-1]
                for label, row, bits in re.findall(r"^probe (\S+) (\d+) ([01xz]+)$", self.output, re.M)}

    def douts(self) -> list:
        """Every change of DOUT as (ns text, bits with column 0 first)."""
        return [(time, bits[::-1]) for time, bits in re.findall(r"^dout (\S+) ([01xz]+)$", self.output, re.M)]

    def losses(self) -> list:
        return [line for line in self.output.splitlines() if ": " in line and " ns: " in line]


# Column cycles with legal timing, whose intervals a test can move one at a time (ps)

NORMAL = {
    "separation": 300,      # PRE_B rise to WL rise
    "din_setup": 200,
    "we_setup": 200,
    "wl_high_write": 1000,
    "wl_high_read": 3000,
    "din_hold": 100,
    "we_hold": 100,
    "drb_after_wl": 500,
    "drb_hold": 100,
    "preb_after": 200,      # WL fall to PRE_B fall
    "preb_low": 1000,
    "eq_low": 1000,
    "eq_to_wl": 100,
}


class Cycles:
    """Precharge writes and reads and pull-up reads of a model, one after another from 1 ns."""

    def __init__(self, bench: Bench):
        self.bench = bench
        self.now = 1000
        self.columns = len(bench.outputs)

    def din_ports(self) -> list:
        return [port for port in self.bench.inputs if port.startswith("DIN")]

    def precharge_cycle(self, timing: dict) -> int:
        """Raise PRE_B; returns the time at which the word-line rises."""
        self.bench.set(self.now, "PRE_B", 1)
        return self.now + timing["separation"]

    def end_precharge(self, fall: int, timing: dict) -> None:
        self.bench.set(fall + timing["preb_after"], "PRE_B", 0)
        self.now = fall + timing["preb_after"] + timing["preb_low"]

    def write(self, row: int, bits, **moved) -> None:
        timing = {**NORMAL, **moved}
        bits = [bits] * self.columns if isinstance(bits, int) else list(bits)
        rise = self.precharge_cycle(timing)
        fall = rise + timing["wl_high_write"]
        self.bench.set(rise - timing["we_setup"], "WE", 1)
        self.bench.set(fall + timing["we_hold"], "WE", 0)
        for port, bit in zip(self.din_ports(), bits):
            if bit:
                self.bench.set(rise - timing["din_setup"], port, 1)
                self.bench.set(fall + timing["din_hold"], port, 0)
        self.bench.set(rise, f"WL{row}", 1)
        self.bench.set(fall, f"WL{row}", 0)
        self.end_precharge(fall, timing)

    def read(self, row: int, label: str, **moved) -> None:
        timing = {**NORMAL, **moved}
        rise = self.precharge_cycle(timing)
        fall = rise + timing["wl_high_read"]
        self.bench.set(rise, f"WL{row}", 1)
        self.bench.set(rise + timing["drb_after_wl"], "DR_B", 0)
        self.bench.set(fall, f"WL{row}", 0)
        self.bench.set(fall + timing["drb_hold"], "DR_B", 1)
        self.bench.samples.append((fall - round(SAMPLE_BEFORE * 1e12), label))
        self.end_precharge(fall, timing)

    def pullup_read(self, row: int, label: str, eq_fall_after_wl: int = None, equalise: bool = True,
                    precharge_after: bool = True, **moved) -> None:
        """A read with PRE_B high throughout, after an EQ_B pulse unless not equalise; PRE_B falls and rests
        after it unless not precharge_after, and then it stays high into the next access."""
        timing = {**NORMAL, **moved}
        self.bench.set(self.now, "PRE_B", 1)
        eq_rise = self.now + NORMAL["separation"] + timing["eq_low"]
        if equalise:
            self.bench.set(eq_rise - timing["eq_low"], "EQ_B", 0)
            self.bench.set(eq_rise, "EQ_B", 1)
        rise = eq_rise + timing["eq_to_wl"]
        fall = rise + timing["wl_high_read"]
        if eq_fall_after_wl is not None:
            self.bench.set(rise + eq_fall_after_wl, "EQ_B", 0)
            self.bench.set(rise + eq_fall_after_wl + 200, "EQ_B", 1)
        self.bench.set(rise, f"WL{row}", 1)
        self.bench.set(rise + timing["drb_after_wl"], "DR_B", 0)
        self.bench.set(fall, f"WL{row}", 0)
        self.bench.set(fall + timing["drb_hold"], "DR_B", 1)
        self.bench.samples.append((fall - round(SAMPLE_BEFORE * 1e12), label))
        if precharge_after:
            self.end_precharge(fall, timing)
        else:
            self.now = fall + timing["preb_after"]


# Ports and header


@pytest.mark.parametrize("name", NAMES)
def test_ports_follow_the_subcircuit(models, name):
    cell = CELLS[name]
    text = models[name].read_text()
    declared = re.search(rf"^module {name} \((.*?)\);", text, re.M | re.S).group(1)
    found = re.findall(r"^\s*(input|output|inout) (\w+),?$", declared, re.M)
    print(f"{name}: {len(found)} ports declared, {len(cell.netlist().ports)} in the subcircuit")
    assert [port for _, port in found] == list(cell.netlist().ports)
    pins = {pin.name: pin.direction.lower() for pin in cell.layout().pins}
    assert [direction for direction, _ in found] == [pins[port] for port in cell.netlist().ports]


def test_header_names_generator_and_table(models):
    for name, path in models.items():
        lines = path.read_text().splitlines()
        print(f"{name}: {lines[1]}")
        assert lines[0] == f"// {name} behavioural model"
        assert lines[1].startswith("// Generated by python -m wiscell build (wiscell/views/verilog.py) from ")
        assert str(TABLE) in lines[1]
    array = models["wiscell_array8x8"].read_text().splitlines()[2]
    assert "those of wiscell_column16" in array and "against its 8" in array


def test_published_values_in_ns(models):
    text = models["wiscell_column16"].read_text()
    for key, value in LIMITS.items():
        print(f"{key} = {value} ps")
        assert re.search(rf"localparam real {key.upper()} = {value / 1000:.3f};", text)


def test_a_cell_with_more_rows_than_the_table_covers_has_no_model():
    cell = CELLS["wiscell_column16"]
    ports = verilog.ports(cell.layout(), cell.netlist())
    extra = (verilog.Port("WL16", "INPUT", "SIGNAL"),)
    values = published(read_table(TABLE))
    print("a 17-row column against a table characterised on 16 rows")
    with pytest.raises(verilog.ModelError, match="17 rows, more than the 16"):
        verilog.text("wiscell_column17", extra + ports, values, TABLE)


def test_a_port_of_the_wrong_direction_fails():
    cell = CELLS["wiscell_column16"]
    ports = tuple(verilog.Port(port.name, "INOUT" if port.name == "DOUT" else port.direction, port.use)
                  for port in verilog.ports(cell.layout(), cell.netlist()))
    print("DOUT given as INOUT")
    with pytest.raises(verilog.ModelError, match="DOUT is INOUT, not OUTPUT"):
        verilog.text("wiscell_column16", ports, published(read_table(TABLE)), TABLE)


# Timing table


def run_generator(table: Path) -> dict:
    views = [(cell, cell.layout(), cell.netlist()) for cell in CELLS.values()]
    return verilog.models(views, table)


def test_missing_table_fails(tmp_path):
    print("generating from a table that does not exist")
    with pytest.raises(MeasureError, match="no timing table"):
        run_generator(tmp_path / "checks.csv")


@pytest.mark.parametrize("damage, message", [
    ("header", "the first line after the comments"),
    ("short line", "has 5 fields"),
    ("number", "is no number"),
    ("negative", "out of range"),
    ("item", "unknown item"),
    ("corner", "unknown corner nokit"),
    ("twice", "stands twice"),
    ("empty", "the first line after the comments"),
])
def test_garbled_table_fails(tmp_path, damage, message):
    lines = TABLE.read_text().splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("wl_high_read,"))
    if damage == "header":
        lines[first - 1] = "item,case,corner,value,runs,low_end"
    elif damage == "short line":
        lines[first] = lines[first].rsplit(",", 1)[0]
    elif damage == "number":
        lines[first] = lines[first].replace(",8,", ",eight,")
    elif damage == "negative":
        fields = lines[first].split(",")
        fields[3] = "-5"
        lines[first] = ",".join(fields)
    elif damage == "item":
        lines[first] = lines[first].replace("wl_high_read", "wl_high_reed")
    elif damage == "corner":
        lines[first] = lines[first].replace(",tt,", ",nokit,")
    elif damage == "twice":
        lines.append(lines[first])
    else:
        lines = [line for line in lines if line.startswith("#")]
    path = tmp_path / "checks.csv"
    path.write_text("\n".join(lines) + "\n")
    print(f"generating from a table with its {damage} garbled")
    with pytest.raises(MeasureError, match=message):
        run_generator(path)


@pytest.mark.parametrize("item", ["wl_high_read", "eq_low", "we_hold", "preb_to_dout"])
def test_table_missing_a_corner_fails(tmp_path, item):
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith(f"{item},")
             or ",ff_1v98_125c," not in line]
    path = tmp_path / "checks.csv"
    path.write_text("\n".join(lines) + "\n")
    print(f"generating from a table without {item} at ff_1v98_125c")
    with pytest.raises(MeasureError, match=f"{item} has no value .* at ff_1v98_125c"):
        run_generator(path)


def test_most_demanding_corner_decides_in_either_order(tmp_path):
    lines = TABLE.read_text().splitlines()
    rows = [line for line in lines if line.startswith("preb_low,")]
    others = [line for line in lines if line not in rows]
    for order in (rows, list(reversed(rows))):
        path = tmp_path / "checks.csv"
        path.write_text("\n".join(others + order) + "\n")
        text = run_generator(path)["wiscell_column16"]
        print("preb_low rows " + ("as written" if order is rows else "reversed"))
        assert "localparam real PREB_LOW = 0.550;" in text


# Build


def test_build_writes_the_models(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "TIMING_TABLE", TABLE)
    print("python -m wiscell build wiscell_column16 wiscell_array8x8")
    assert cli.main(["build", "--out", str(tmp_path), *NAMES]) == 0
    for name in NAMES:
        text = (tmp_path / "verilog" / f"{name}.v").read_text()
        assert text.startswith(f"// {name} behavioural model")


def test_build_without_a_table_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "TIMING_TABLE", tmp_path / "nosuchtable.csv")
    out = tmp_path / "build"
    print("python -m wiscell build with no timing table")
    assert cli.main(["build", "--out", str(out), "wiscell_column16"]) == 1
    assert "no timing table" in capsys.readouterr().err
    assert not out.exists()


def test_build_of_a_cell_without_a_model_needs_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "TIMING_TABLE", tmp_path / "nosuchtable.csv")
    print("python -m wiscell build wiscell_bitcell with no timing table")
    assert cli.main(["build", "--out", str(tmp_path), "wiscell_bitcell"]) == 0
    assert not (tmp_path / "verilog").exists()


# Pattern bench


def pattern_timing() -> dict:
    """The pattern bench's .param values, ps."""
    units = {"p": 1, "n": 1000}
    found = {}
    for name, number, unit in re.findall(r"^\.param (\w+)=([\d.]+)([pn])$", load_deck_writer().TIMING, re.M):
        found[name] = round(float(number) * units[unit])
    return found


def pattern_bench() -> tuple:
    """The pattern bench's 48 cycles on the array at its edges, and the bit that each sample wants."""
    timing = pattern_timing()
    assert timing["sample_before"] == round(SAMPLE_BEFORE * 1e12)
    bench = Bench("wiscell_array8x8")
    expected = {}
    cycles = plan()
    for cycle in cycles:
        start = timing["lead"] + cycle.index * timing["cycle"]
        rise = start + timing["separation"]
        fall = rise + timing["wl_high"]
        bench.set(start, "PRE_B", 1)
        bench.set(fall + timing["preb_after"], "PRE_B", 0)
        bench.set(rise, f"WL{cycle.row}", 1)
        bench.set(fall, f"WL{cycle.row}", 0)
        if cycle.kind == "write":
            bench.set(rise - timing["setup"], "WE", 1)
            bench.set(fall + timing["we_hold"], "WE", 0)
            for column in range(COLUMNS):
                if stored(cycle.pattern, cycle.row, column):
                    bench.set(rise - timing["setup"], f"DIN{column}", 1)
                    bench.set(fall + timing["we_hold"], f"DIN{column}", 0)
        else:
            bench.set(rise + timing["drb_delay"], "DR_B", 0)
            bench.set(fall + timing["drb_hold"], "DR_B", 1)
            label = f"{cycle.pattern}_row{cycle.row}"
            bench.samples.append((fall - timing["sample_before"], label))
            expected[label] = "".join(str(stored(cycle.pattern, cycle.row, column)) for column in range(COLUMNS))
    return bench, expected, timing


def test_committed_models_are_those_of_the_committed_table(monkeypatch):
    monkeypatch.chdir(ROOT)
    views = [(cell, cell.layout(), cell.netlist()) for cell in CELLS.values()]
    for name, text in verilog.models(views, cli.TIMING_TABLE, liberty.model_delays()).items():
        print(f"comparing verilog/{name}.v with a model written from doc/timing/checks.csv and liberty/data")
        assert (ROOT / "verilog" / f"{name}.v").read_text() == text


def test_pattern_bench_replay_returns_every_bit(iverilog, committed_models, tmp_path):
    bench, expected, timing = pattern_bench()
    bench.probes += [(timing["lead"], "start", row) for row in range(ROWS)]
    print(f"replaying {len(plan())} cycles of {timing['cycle']} ps through wiscell_array8x8")
    run = bench.run(tmp_path, committed_models["wiscell_array8x8"])
    print(f"every cell before the first write: {set(run.probes().values())}")
    assert run.probes() == {("start", row): "x" * COLUMNS for row in range(ROWS)}
    found = run.samples()
    print(f"the model reports {len(run.losses())} losses")
    assert len(expected) == 24 and len(found) == 24
    for label, bits in expected.items():
        print(f"{label}: read {found[label]}, written {bits}")
    assert found == expected
    print(f"{8 * len(found)} bits read right")


def test_pattern_bench_replay_keeps_every_cell(iverilog, committed_models, tmp_path):
    bench, expected, timing = pattern_bench()
    cycles = plan()
    for check in schedule(cycles):
        if check.kind == "cells":
            at = timing["lead"] + check.cycle.index * timing["cycle"] + timing["separation"]
            for row in range(ROWS):
                bench.probes.append((at - 1, f"{check.pattern}_{check.after}", row))
    end = timing["lead"] + len(cycles) * timing["cycle"]
    bench.probes += [(end, "walking_one_reads", row) for row in range(ROWS)]
    print("replaying the pattern bench and probing the cells where the bench checks them")
    run = bench.run(tmp_path, committed_models["wiscell_array8x8"])
    for line in run.losses()[:3]:
        print(line)
    wrong = [(label, row, bits) for (label, row), bits in run.probes().items()
             if bits != "".join(str(stored(label.rsplit("_", 1)[0], row, c)) for c in range(COLUMNS))]
    print(f"{len(wrong)} rows of {len(run.probes())} probed hold other bits, {len(run.losses())} losses reported")
    assert not wrong and not run.losses()


# Checks, just past and just inside their limits


def check_case(key: str, offset: int) -> tuple:
    """A column run whose access under test puts key at its published value plus offset, then a read of row 3.

    The access writes 1 into row 3, which holds 0, or reads row 3, which
    holds 1. Returns the bench and the interval that the access runs at.
    """
    limit = LIMITS[key] + offset
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    if key in ("wl_high_write", "din_setup", "we_setup", "din_hold", "we_hold", "preb_to_wl"):
        cycles.write(3, 0)
        moved = {"separation": limit} if key == "preb_to_wl" else {key: limit}
        cycles.write(3, 1, **moved)
    elif key == "wl_high_read":
        cycles.write(3, 1)
        cycles.read(3, "under_test", wl_high_read=limit)
    elif key == "preb_low":
        cycles.write(3, 1)
        cycles.write(2, 0, preb_low=limit)
        cycles.read(3, "under_test")
    elif key in ("eq_to_wl", "drb_after_wl"):
        cycles.write(3, 1)
        cycles.pullup_read(3, "under_test", **{key: limit})
    elif key == "eq_low":
        # After a pull-up read of the 0 in row 4, with PRE_B high throughout
        cycles.write(3, 1)
        cycles.write(4, 0)
        cycles.pullup_read(4, "first", precharge_after=False)
        cycles.pullup_read(3, "under_test", eq_low=limit)
    else:
        raise ValueError(key)
    cycles.read(3, "after")
    return bench, limit


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("key", [check.key for check in CHECKS])
def test_check_at_its_limit(iverilog, models, tmp_path, key, side):
    bench, limit = check_case(key, -MARGIN if side == "past" else MARGIN)
    print(f"{key}: published {LIMITS[key]} ps, run at {limit} ps")
    run = bench.run(tmp_path, models["wiscell_column16"])
    for line in run.losses():
        print(line)
    found = run.samples()["after"]
    print(f"row 3 then reads {found}")
    if side == "past":
        assert found == "x"
        assert any(line.split(": ")[1].startswith(key) for line in run.losses())
    else:
        assert found == "1"
        assert not run.losses()


def test_exactly_at_the_limit_passes(iverilog, models, tmp_path):
    bench, limit = check_case("din_setup", 0)
    print(f"din_setup exactly at {limit} ps")
    run = bench.run(tmp_path, models["wiscell_column16"])
    assert run.samples()["after"] == "1" and not run.losses()


@pytest.mark.parametrize("side", ["past", "inside"])
def test_we_hold_above_zero(iverilog, tmp_path, side):
    lines = TABLE.read_text().splitlines()
    table = tmp_path / "checks.csv"
    table.write_text("\n".join(re.sub(r"^(we_hold,[^,]+,[^,]+,)[^,]+,(\d+),yes$", r"\g<1>27.5,\2,no", line)
                               for line in lines) + "\n")
    cell = CELLS["wiscell_column16"]
    model = tmp_path / "wiscell_column16.v"
    model.write_text(verilog.models([(cell, cell.layout(), cell.netlist())], table)["wiscell_column16"])
    assert "localparam real WE_HOLD = 0.030;" in model.read_text()
    limit = 30 + (-MARGIN if side == "past" else MARGIN)
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 0)
    cycles.write(3, 1, we_hold=limit)
    cycles.read(3, "after")
    print(f"we_hold published at 30 ps in a copy of the table, WE falls {limit} ps after WL")
    run = bench.run(tmp_path, model)
    print(run.samples(), run.losses())
    assert run.samples() == {"after": "x" if side == "past" else "1"}
    assert bool(run.losses()) == (side == "past")


# Illegal operations


def test_two_word_lines_high(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    for row, bit in ((3, 1), (4, 0), (5, 1)):
        cycles.write(row, bit)
    rise = cycles.now + NORMAL["separation"]
    cycles.read(3, "together")
    bench.set(rise + 200, "WL5", 1)
    bench.set(rise + 1000, "WL5", 0)
    for row in (3, 4, 5):
        cycles.read(row, f"row{row}")
    print("WL5 rises while WL3 is high in a read")
    run = bench.run(tmp_path, models["wiscell_column16"])
    found = run.samples()
    print(found)
    assert found == {"together": "x", "row3": "x", "row4": "0", "row5": "x"}
    assert any("two word-lines high" in line for line in run.losses())


def test_two_word_lines_in_a_write(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 0)
    cycles.write(6, 0)
    rise = cycles.now + NORMAL["separation"]
    cycles.write(3, 1)
    bench.set(rise, "WL6", 1)
    bench.set(rise + NORMAL["wl_high_write"], "WL6", 0)
    cycles.read(3, "row3")
    cycles.read(6, "row6")
    print("WL3 and WL6 rise together in a write of 1")
    found = bench.run(tmp_path, models["wiscell_column16"]).samples()
    print(found)
    assert found == {"row3": "x", "row6": "x"}


@pytest.mark.parametrize("after", [100, 2500])
def test_eq_b_low_while_wl_is_high(iverilog, models, tmp_path, after):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 1)
    cycles.pullup_read(3, "under_test", eq_fall_after_wl=after)
    cycles.read(3, "after")
    print(f"EQ_B falls {after} ps after WL rises in a pull-up read")
    run = bench.run(tmp_path, models["wiscell_column16"])
    found = run.samples()
    print(found)
    assert found == {"under_test": "x", "after": "x"}
    assert any("EQ_B low while WL is high" in line for line in run.losses())


def test_eq_b_low_as_wl_rises(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 1)
    cycles.pullup_read(3, "under_test", eq_to_wl=-200)
    cycles.read(3, "after")
    print("EQ_B rises 200 ps after WL in a pull-up read")
    found = bench.run(tmp_path, models["wiscell_column16"]).samples()
    print(found)
    assert found == {"under_test": "x", "after": "x"}


def test_pre_b_low_as_wl_rises(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 0)
    cycles.write(3, 1, separation=-100)
    cycles.read(3, "after")
    print("PRE_B rises 100 ps after WL in a write")
    run = bench.run(tmp_path, models["wiscell_column16"])
    print(run.samples())
    assert run.samples() == {"after": "x"}
    assert any("PRE_B low as WL rises" in line for line in run.losses())


def test_dr_b_low_as_wl_rises(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 1)
    cycles.pullup_read(3, "under_test", drb_after_wl=-100)
    cycles.read(3, "after")
    print("DR_B falls 100 ps before WL rises in a pull-up read")
    assert bench.run(tmp_path, models["wiscell_column16"]).samples() == {"under_test": "x", "after": "x"}


def test_supply_off_loses_every_cell(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 1)
    cycles.write(4, 0)
    bench.extra += [f"    initial begin #{cycles.now / 1000:.3f} vdd_level = 1'b0; #1 vdd_level = 1'b1; end"]
    cycles.now += 2000
    cycles.read(3, "row3")
    cycles.read(4, "row4")
    print("VDD low for 1 ns between the writes and the reads")
    run = bench.run(tmp_path, models["wiscell_column16"])
    print(run.samples())
    assert run.samples() == {"row3": "x", "row4": "x"}
    assert any("every cell lost" in line for line in run.losses())


def test_a_din_check_loses_its_column_only(iverilog, models, tmp_path):
    bench = Bench("wiscell_array8x8")
    cycles = Cycles(bench)
    cycles.write(2, 0)
    rise = cycles.now + NORMAL["separation"]
    cycles.write(2, 1)
    bench.set(rise + 300, "DIN3", 0)
    cycles.read(2, "after")
    print("DIN3 falls while WL2 is high in a write of ones")
    found = bench.run(tmp_path, models["wiscell_array8x8"]).samples()
    print(found)
    assert found == {"after": "111x1111"}


# DOUT window


def test_dout_is_valid_only_until_wl_falls(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(7, 1)
    start = cycles.now
    cycles.read(7, "read")
    rise = start + NORMAL["separation"]
    fall = rise + NORMAL["wl_high_read"]
    preb_fall = fall + NORMAL["preb_after"]
    print(f"read of 1: WL rises at {rise} ps and falls at {fall} ps, PRE_B falls at {preb_fall} ps")
    changes = bench.run(tmp_path, models["wiscell_column16"]).douts()
    print(changes)
    wanted = [(start, "x"), (rise + LIMITS["wl_to_dout"], "1"), (fall, "x"), (preb_fall + LIMITS["preb_to_dout"], "0")]
    window = [(round(float(time) * 1000), bits) for time, bits in changes
              if start <= float(time) * 1000 <= preb_fall + 1000]
    assert window == wanted


def test_dout_returns_to_zero_after_a_short_write(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    start = cycles.now
    cycles.write(9, 1, wl_high_write=500)
    preb_fall = start + NORMAL["separation"] + 500 + NORMAL["preb_after"]
    print(f"write of 500 ps: PRE_B falls at {preb_fall} ps, before the WL to DOUT delay has passed")
    run = bench.run(tmp_path, models["wiscell_column16"])
    changes = [(round(float(time) * 1000), bits) for time, bits in run.douts()]
    print(changes)
    assert (start, "x") in changes and (preb_fall + LIMITS["preb_to_dout"], "0") in changes


# Specify block


def varied_column_bench() -> Bench:
    """A column run with writes, precharge and pull-up reads, and broken checks of each kind.

    Its first write is short enough that PRE_B falls before the WL to DOUT
    delay has passed, so that DOUT's return to 0 follows the PRE_B path.
    """
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(0, 1, wl_high_write=500)
    for row, bit in ((1, 0), (2, 1), (15, 1)):
        cycles.write(row, bit)
    cycles.read(0, "a")
    cycles.read(1, "b")
    cycles.pullup_read(2, "c")
    cycles.pullup_read(15, "d", wl_high_read=1000)
    cycles.write(4, 1, din_setup=50)
    cycles.read(4, "e", wl_high_read=1500)
    cycles.write(5, 1, preb_low=200)
    cycles.read(2, "f")
    cycles.pullup_read(2, "g", drb_after_wl=20)
    cycles.write(6, 1, separation=20, wl_high_write=300)
    cycles.read(6, "h")
    return bench


@pytest.mark.parametrize("name", NAMES)
def test_same_dout_times_with_and_without_specify(iverilog, models, tmp_path, name):
    bench = pattern_bench()[0] if name == "wiscell_array8x8" else varied_column_bench()
    plain = bench.run(tmp_path, models[name]).douts()
    timed = bench.run(tmp_path, models[name], specify=True).douts()
    print(f"{name}: {len(plain)} DOUT changes without -gspecify, {len(timed)} with it")
    assert len(plain) > 20
    assert plain == timed


def test_specify_paths_carry_an_sdf_delay(iverilog, models, tmp_path):
    sdf = tmp_path / "slow.sdf"
    paths = " ".join(f"(IOPATH (posedge WL{row}) DOUT (2.500))" for row in range(16))
    sdf.write_text('(DELAYFILE (SDFVERSION "3.0") (DESIGN "bench") (TIMESCALE 1ns)\n'
                   f' (CELL (CELLTYPE "wiscell_column16") (INSTANCE ) (DELAY (ABSOLUTE {paths}))))\n')
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(7, 1)
    start = cycles.now
    cycles.read(7, "read")
    rise = start + NORMAL["separation"]
    print("WL to DOUT annotated to 2.5 ns, against the model's own 1.64 ns")
    plain = bench.run(tmp_path, models["wiscell_column16"], sdf=sdf).douts()
    timed = bench.run(tmp_path, models["wiscell_column16"], specify=True, sdf=sdf).douts()
    valid = [(round(float(time) * 1000), bits) for time, bits in plain + timed if bits == "1"]
    print(valid)
    assert valid == [(rise + LIMITS["wl_to_dout"], "1"), (rise + 2500, "1")]


@pytest.mark.parametrize("notifier", ["notifier", "din_notifier", "precharge_notifier"])
def test_notifiers_lose_the_access(iverilog, models, tmp_path, notifier):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 0)
    start = cycles.now
    cycles.write(3, 1)
    at = start + NORMAL["separation"] + 200 if notifier != "precharge_notifier" else start - 500
    bench.extra.append(f"    initial #{at / 1000:.3f} dut.{notifier} = 1'b0;")
    cycles.read(3, "after")
    print(f"{notifier} changes at {at} ps, as a simulator that runs the specify block would change it")
    found = bench.run(tmp_path, models["wiscell_column16"]).samples()
    print(found)
    assert found == {"after": "x"}


# Reads on lines that nothing has prepared

def unprepared_read(cell: str, equalise: bool, eq_low: int = NORMAL["eq_low"]) -> Bench:
    """Writes of 1 into row 3 and 0 into row 4, a pull-up read of row 3, then with PRE_B high since before it
    a pull-up read of row 4 after an EQ_B low pulse of eq_low ps, or after none, then a precharge read of row 4."""
    bench = Bench(cell)
    cycles = Cycles(bench)
    cycles.write(3, 1)
    cycles.write(4, 0)
    cycles.pullup_read(3, "first", precharge_after=False)
    cycles.pullup_read(4, "under_test", equalise=equalise, eq_low=eq_low)
    cycles.read(4, "after")
    return bench


@pytest.mark.parametrize("equalise", [True, False], ids=["eq_b_low_100ps", "neither"])
@pytest.mark.parametrize("name", NAMES)
def test_committed_models_lose_a_read_that_nothing_prepared(iverilog, committed_models, tmp_path, name, equalise):
    bench = unprepared_read(name, equalise, eq_low=100)
    print(f"{name}: a pull-up read of 0 after a pull-up read of 1, PRE_B high throughout, "
          f"{'EQ_B low 100 ps' if equalise else 'EQ_B high throughout'}, then a precharge read")
    run = bench.run(tmp_path, committed_models[name])
    for line in run.losses():
        print(line)
    found = run.samples()
    print(found)
    width = len(bench.outputs)
    assert found == {"first": "1" * width, "under_test": "x" * width, "after": "x" * width}
    assert any(line.split(": ")[1].startswith("eq_low") for line in run.losses())


def test_a_read_with_neither_precharge_nor_equalise_is_lost(iverilog, models, tmp_path):
    bench = unprepared_read("wiscell_column16", equalise=False)
    print("a pull-up read of row 4 right after one of row 3, PRE_B and EQ_B high between them")
    run = bench.run(tmp_path, models["wiscell_column16"])
    for line in run.losses():
        print(line)
    assert run.samples() == {"first": "1", "under_test": "x", "after": "x"}
    assert [line.split(": ")[1] for line in run.losses()] == ["eq_low"]
    assert "no PRE_B low of 0.550 ns or EQ_B low of 0.240 ns before this read" in run.losses()[0]


def test_a_precharge_prepares_a_pullup_read_whose_equalise_is_short(iverilog, models, tmp_path):
    bench = Bench("wiscell_column16")
    cycles = Cycles(bench)
    cycles.write(3, 1)
    cycles.pullup_read(3, "under_test", eq_low=LIMITS["eq_low"] - 100)
    cycles.read(3, "after")
    print(f"after the write's PRE_B low of {NORMAL['preb_low']} ps, a pull-up read with EQ_B low "
          f"{LIMITS['eq_low'] - 100} ps")
    run = bench.run(tmp_path, models["wiscell_column16"])
    assert run.samples() == {"under_test": "1", "after": "1"} and not run.losses()
