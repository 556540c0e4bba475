"""Bench figures against second simulations, on the schematic at tt"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wiscell.measure.curves import (
    largest_square, ncurve_metrics, read_table, retention_voltage, write_trip, zero_crossings,
)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 1.8


def run_deck(root: Path, deck: Path, folder: Path, vdd: float = VDD, **params) -> str:
    """Run a bench deck as sign-off would at tt, 27 C, on the bitcell's schematic.

    The kit's models, the supply and the cell's netlist go under the title;
    parameters given here follow the deck, so they take the place of its own.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not MODELS.is_file():
        pytest.fail(f"no kit models at {MODELS}")
    netlist = root / "build/spice/wiscell_bitcell.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    lines = deck.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = [lines[0], f'.lib "{MODELS}" tt', ".temp 27", f".param vdd={vdd}", f".include {netlist}", *body]
    text += [f".param {name}={value}" for name, value in params.items()] + [".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(text))
    print(f"running {deck.name} at tt, {vdd} V")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed on {deck.name}:\n{log[-2000:]}")
    return log


def printed(log: str, name: str) -> float:
    match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
    assert match, f"{name} was not printed"
    return float(match.group(1))


def flip_current(table) -> float:
    """The last swept current before the forced node jumps by more than 0.2 V."""
    names = list(table.columns)
    currents, volts = table[names[0]], table[names[1]]
    for k in range(len(volts) - 1):
        if abs(volts[k + 1] - volts[k]) > 0.2:
            return currents[k]
    pytest.fail(f"{table.path}: the cell never flips")


def curve(table, forced: str, other: str) -> tuple:
    return table[forced], table[other]


def interpolate(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    raise ValueError(f"{x} outside the curve")


def test_ncurve_metrics_match_the_butterfly_and_the_flip_currents(root, tmp_path):
    run_deck(root, root / "benches/ncurve.sp", tmp_path / "bench")
    data = read_table(tmp_path / "bench/ncurve.txt")
    metrics = ncurve_metrics(data["v(xd.q)"], data["into_q"])

    run_deck(root, root / "tests/cases/ncurve_check.sp", tmp_path / "check")
    check = tmp_path / "check"
    a, b = read_table(check / "butterfly_a.txt"), read_table(check / "butterfly_b.txt")
    # The loop closes where Q(B) taken at QB(B) = f1(Q) equals Q
    qs = [q for q in a["v(xa.q)"] if b["v(xb.qb)"][0] <= q <= b["v(xb.qb)"][-1]]
    f1 = [interpolate(a["v(xa.q)"], a["v(xa.qb)"], q) for q in qs]
    residual = [interpolate(b["v(xb.qb)"], b["v(xb.q)"], y) - q for q, y in zip(qs, f1)]
    stable_low, trip, stable_high = zero_crossings(qs, residual)
    sinm = flip_current(read_table(check / "into_q.txt"))
    wti = flip_current(read_table(check / "out_of_q.txt"))

    print(f"SVNM {metrics.svnm * 1e3:.2f} mV against {(trip - stable_low) * 1e3:.2f} mV")
    print(f"WTV {metrics.wtv * 1e3:.2f} mV against {(stable_high - trip) * 1e3:.2f} mV")
    print(f"SINM {metrics.sinm * 1e6:.2f} uA against a flip at {sinm * 1e6:.2f} uA")
    print(f"WTI {metrics.wti * 1e6:.2f} uA against a flip at {wti * 1e6:.2f} uA")
    assert metrics.svnm == pytest.approx(trip - stable_low, abs=3e-3)
    assert metrics.wtv == pytest.approx(stable_high - trip, abs=3e-3)
    assert metrics.sinm == pytest.approx(sinm, rel=0.01)
    assert metrics.wti == pytest.approx(wti, rel=0.01)


def test_write_trip_matches_a_transient(root, tmp_path):
    run_deck(root, root / "benches/write.sp", tmp_path / "bench")
    data = read_table(tmp_path / "bench/write.txt")
    trip = write_trip(data["v(bl)"], data["v(xd.q)"], data["v(xd.qb)"])

    log = run_deck(root, root / "tests/cases/write_check.sp", tmp_path / "check",
                   above=f"{trip + 0.02:.4f}", below=f"{trip - 0.02:.4f}")
    kept, flipped = printed(log, "kept_v"), printed(log, "flipped_v")
    print(f"trip {trip * 1e3:.1f} mV; after 100 ns at +20 mV Q - QB = {kept:.3f} V, at -20 mV {flipped:.3f} V")
    # BL pulls the kept cell's Q part of the way down, so only the sign of Q - QB tells its state
    assert kept > 0.3 * VDD
    assert flipped < -0.3 * VDD


def test_post_script_runs_without_an_installed_wiscell(root, tmp_path):
    run_deck(root, root / "benches/write.sp", tmp_path / "bench")

    # Run with no site packages, from another folder, as sign-off would find a plain python3
    print("running the write post script with python3 -S")
    result = subprocess.run(["python3", "-S", str(root / "benches/write.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path / "bench"), "PATH": os.environ["PATH"]},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^trip_mv = \d+\.\d+$", result.stdout, re.MULTILINE), result.stdout


def test_retention_voltage_matches_the_hold_squares(root, tmp_path):
    run_deck(root, root / "benches/retention.sp", tmp_path / "bench")
    drv = retention_voltage(read_table(tmp_path / "bench/retention_lo.txt"),
                            read_table(tmp_path / "bench/retention_hi.txt"))

    squares = {}
    for name, supply in (("above", drv + 0.003), ("below", drv - 0.003)):
        folder = tmp_path / name
        run_deck(root, root / "tests/cases/hold_butterfly.sp", folder, vdd=round(supply, 4))
        a, b = read_table(folder / "hold_a.txt"), read_table(folder / "hold_b.txt")
        squares[name] = largest_square(list(zip(a["v(xa.q)"], a["v(xa.qb)"])),
                                       list(zip(b["v(xb.q)"], b["v(xb.qb)"])))
    print(f"retention {drv * 1e3:.1f} mV; hold SNM {squares['above'].snm * 1e3:.2f} mV 3 mV above, "
          f"{squares['below'].snm * 1e3:.2f} mV 3 mV below")
    assert squares["above"].crossings == 3 and squares["above"].snm > 0
    assert squares["below"].crossings == 1 and squares["below"].snm == 0
