"""Column cycles at given timing, as PWL sources and a deck"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.column import ROWS, SAMPLE_BEFORE
from wiscell.measure.curves import MeasureError

# Controls of the column and their level at rest (standby), as fractions of VDD
CONTROLS = {"pre_b": 0, "eq_b": 1, "dr_b": 1, "we": 0, "din": 0}
SLEW_SHARE = 0.8    # 10 to 90 % of a straight ramp


@dataclass(frozen=True)
class Access:
    """One planned access: its kind, row and bit, and the nominal times (ps) that a judge looks at."""
    kind: str           # "write", "read" or "pullup"
    row: int
    bit: int
    wl_rise: float
    wl_fall: float
    preb_rise: float = None     # the precharge cycle's PRE_B rise
    preb_fall: float = None     # PRE_B fall after this access
    ramp: float = None          # the word-line's ramp, 0 to 100 % (ps)


@dataclass
class Wave:
    """Transitions of one source: (50 % time in ps, level as a fraction of VDD, ramp 0 to 100 % in ps)."""
    rest: float
    steps: list = field(default_factory=list)

    @property
    def level(self) -> float:
        return self.steps[-1][1] if self.steps else self.rest

    @property
    def last(self) -> float:
        return self.steps[-1][0] + self.steps[-1][2] / 2 if self.steps else 0.0

    def to(self, t: float, level: float, ramp: float, what: str, turn: bool = False) -> None:
        """Move to level at t, after the previous transition has ended.

        With turn, the move may start before the previous transition has
        ended, after its middle: a pulse narrower than its ramp turns where
        its two edges meet, short of the level, each edge keeping its slope.
        """
        if level == self.level:
            return
        start = t - ramp / 2
        if start < 0 or (start < self.last and not (turn and self.steps and t > self.steps[-1][0])):
            raise MeasureError(f"{what} at {t:g} ps overlaps the transition before it")
        self.steps.append((t, level, ramp))

    def points(self) -> list:
        """PWL points (ps, fraction of VDD) from time 0."""
        points = [(0.0, self.rest)]
        level = self.rest
        for t, new, ramp in self.steps:
            start = (t - ramp / 2, level)
            if start[0] < points[-1][0]:
                # Turn where this edge meets the one before it
                (t0, v0), (t1, v1) = points[-2], points[-1]
                before, after = (v1 - v0) / (t1 - t0), (new - level) / ramp
                meet = (level - v0 + before * t0 - after * start[0]) / (before - after)
                start = (meet, v0 + before * (meet - t0))
                points.pop()
            points += [start, (t + ramp / 2, new)]
            level = new
        return points


class Cycles:
    """Builds the column's sources for a list of accesses at one timing.

    timing holds every interval in ps: the checks of wiscell.measure.timing
    (wl_high_read, wl_high_write, preb_low, preb_to_wl, eq_to_wl, din_setup,
    we_setup, din_hold, we_hold, drb_after_wl) and its conditions (edge,
    lead, drb_delay, drb_hold, preb_after, eq_low, settle). Both kinds of
    read hold WL high for wl_high_read. wl_ramp is the ramp of the
    word-lines of reads, 0 to 100 %; a write's word-line takes the edge
    unless it is given a ramp of its own.
    """

    def __init__(self, timing: dict, wl_ramp: float = None):
        self.timing = dict(timing)
        self.edge = float(timing["edge"])
        self.wl_ramp = float(wl_ramp if wl_ramp is not None else self.edge)
        self.waves = {name: Wave(rest) for name, rest in CONTROLS.items()}
        self.word_lines = {}
        self.accesses = []
        self.preb_fall = None       # last PRE_B fall, ps
        self.next_start = None      # earliest start of the next pull-up cycle

    def interval(self, name: str) -> float:
        return float(self.timing[name])

    def word_line(self, row: int) -> Wave:
        return self.word_lines.setdefault(row, Wave(0))

    def _cycle_start(self, lead_needed: float) -> float:
        """PRE_B rise of the next precharge cycle."""
        if self.preb_fall is None:
            return self.interval("lead") + self.edge + max(0.0, lead_needed)
        return self.preb_fall + self.interval("preb_low")

    def write(self, row: int, bit: int, ramp: float = None) -> Access:
        """A precharge write of bit into row, with the driver's data at the opposite level outside its window.

        ramp is the word-line's ramp, 0 to 100 %, by default the edge.
        """
        ramp = self.edge if ramp is None else float(ramp)
        setup = max(self.interval("we_setup"), self.interval("din_setup"))
        preb_rise = self._cycle_start(setup - self.interval("preb_to_wl"))
        wl_rise = preb_rise + self.interval("preb_to_wl")
        wl_fall = wl_rise + self.interval("wl_high_write")
        din = self.waves["din"]
        din_change = wl_rise - self.interval("din_setup")
        if din.level != 1 - bit:
            din.to(min(preb_rise, din_change) - 2 * self.edge, 1 - bit, self.edge, "DIN to the old value")
        self.waves["pre_b"].to(preb_rise, 1, self.edge, "PRE_B rise")
        self.waves["we"].to(wl_rise - self.interval("we_setup"), 1, self.edge, "WE rise")
        din.to(din_change, bit, self.edge, "DIN to the new value")
        wl = self.word_line(row)
        wl.to(wl_rise, 1, ramp, f"WL{row} rise")
        wl.to(wl_fall, 0, ramp, f"WL{row} fall", turn=True)
        self.waves["we"].to(wl_fall + self.interval("we_hold"), 0, self.edge, "WE fall")
        din.to(wl_fall + self.interval("din_hold"), 1 - bit, self.edge, "DIN back to the old value")
        self.preb_fall = wl_fall + self.interval("preb_after")
        self.waves["pre_b"].to(self.preb_fall, 0, self.edge, "PRE_B fall")
        access = Access("write", row, bit, wl_rise, wl_fall, preb_rise, self.preb_fall, ramp)
        self.accesses.append(access)
        return access

    def read(self, row: int, bit: int) -> Access:
        """A precharge read of row, which holds bit; its word-line takes wl_ramp."""
        preb_rise = self._cycle_start(0.0)
        wl_rise = preb_rise + self.interval("preb_to_wl")
        wl_fall = wl_rise + self.interval("wl_high_read")
        self.waves["pre_b"].to(preb_rise, 1, self.edge, "PRE_B rise")
        wl = self.word_line(row)
        wl.to(wl_rise, 1, self.wl_ramp, f"WL{row} rise")
        wl.to(wl_fall, 0, self.wl_ramp, f"WL{row} fall")
        drb_fall = wl_rise + self.interval("drb_delay")
        drb_rise = wl_fall + self.interval("drb_hold")
        # A word-line pulse shorter than the DR_B delay gets no DR_B pulse
        if drb_fall + self.edge < drb_rise:
            self.waves["dr_b"].to(drb_fall, 0, self.edge, "DR_B fall")
            self.waves["dr_b"].to(drb_rise, 1, self.edge, "DR_B rise")
        self.preb_fall = wl_fall + self.interval("preb_after")
        self.waves["pre_b"].to(self.preb_fall, 0, self.edge, "PRE_B fall")
        access = Access("read", row, bit, wl_rise, wl_fall, preb_rise, self.preb_fall, self.wl_ramp)
        self.accesses.append(access)
        return access

    def pullup(self, row: int, bit: int) -> Access:
        """A pull-up read of row, which holds bit: PRE_B high, EQ_B pulses low, WL, then DR_B."""
        pre_b = self.waves["pre_b"]
        if pre_b.level == 0:
            preb_rise = self._cycle_start(0.0)
            pre_b.to(preb_rise, 1, self.edge, "PRE_B rise")
            start = preb_rise + self.edge
        elif self.next_start is not None:
            start = self.next_start
        else:
            start = self.interval("lead") + self.edge
        eq_rise = start + self.interval("eq_low")
        wl_rise = eq_rise + self.interval("eq_to_wl")
        wl_fall = wl_rise + self.interval("wl_high_read")
        self.waves["eq_b"].to(start, 0, self.edge, "EQ_B fall")
        self.waves["eq_b"].to(eq_rise, 1, self.edge, "EQ_B rise")
        wl = self.word_line(row)
        wl.to(wl_rise, 1, self.wl_ramp, f"WL{row} rise")
        wl.to(wl_fall, 0, self.wl_ramp, f"WL{row} fall")
        self.waves["dr_b"].to(wl_rise + self.interval("drb_after_wl"), 0, self.edge, "DR_B fall")
        self.waves["dr_b"].to(wl_fall + self.interval("drb_hold"), 1, self.edge, "DR_B rise")
        self.next_start = wl_fall + self.interval("preb_after")
        access = Access("pullup", row, bit, wl_rise, wl_fall, ramp=self.wl_ramp)
        self.accesses.append(access)
        return access

    @property
    def end(self) -> float:
        """The run's end: settle after the last transition of any source."""
        last = max([wave.last for wave in self.waves.values()] + [wave.last for wave in self.word_lines.values()])
        return last + self.interval("settle")

    def sources(self) -> list:
        """Supply and PWL source lines; every word-line of the column, those not used tied low."""
        lines = ["vdd vdd 0 {vdd}", "vss vss 0 0"]
        for name, wave in self.waves.items():
            lines.append(pwl_line(f"v{name}", name, wave))
        for row in range(ROWS):
            if row in self.word_lines:
                lines.append(pwl_line(f"vwl{row}", f"wl{row}", self.word_lines[row]))
            else:
                lines.append(f"vwl{row} wl{row} 0 0")
        return lines


def pwl_line(name: str, node: str, wave: Wave) -> str:
    """One PWL source, in ps and VDD."""
    if not wave.steps:
        return f"{name} {node} 0 {{{wave.rest:g}*vdd}}"
    points = " ".join(f"{t:.3f}p {{{level:g}*vdd}}" for t, level in wave.points())
    return f"{name} {node} 0 pwl({points})"


def extracted_label(row: int, node: str) -> str:
    """A storage node as the extraction names it, for a deck that plain ngspice reads."""
    return f"xdut.xr{row}_{node}"


def schematic_label(row: int, node: str) -> str:
    """A storage node as a sign-off deck names it, which signoff maps onto the extraction."""
    return f"xdut.xr{row}.{node}"


def cell_ic(cells: list, label=extracted_label) -> list:
    """.ic lines that set every cell of the column by the top cell's Q and QB labels."""
    if len(cells) != ROWS or any(bit not in (0, 1) for bit in cells):
        raise MeasureError(f"the column needs {ROWS} stored bits, not {cells}")
    lines = []
    for first in range(0, ROWS, 4):
        terms = []
        for row in range(first, first + 4):
            terms.append(f"v({label(row, 'q')})={{{cells[row]}*vdd}} v({label(row, 'qb')})={{{1 - cells[row]}*vdd}}")
        lines.append(".ic " + " ".join(terms))
    return lines


def cell_vectors(label=extracted_label) -> str:
    return " ".join(f"v({label(row, 'q')}) v({label(row, 'qb')})" for row in range(ROWS))


WAVE_VECTORS = ("v(vdd) v(pre_b) v(eq_b) v(dr_b) v(we) v(din) v(bl) v(blb) v(dout) "
                + " ".join(f"v(wl{row})" for row in range(ROWS)))


def deck(title: str, cycles: Cycles, cells: list, lines: tuple, load_ff: float, includes: list,
         max_step_ps: float = 20, label=extracted_label) -> str:
    """A whole deck: the includes, the sources, the DOUT load, the .ic and one transient.

    lines holds BL and BLB at the start as fractions of VDD.
    """
    bl, blb = lines
    text = [title, ""]
    text += [f".include {path}" for path in includes]
    text += ["", "* KLU solves the extracted column about 2.6 times faster, with the same figures", ".option klu", ""]
    text += cycles.sources()
    text += ["", "xdut " + " ".join(f"wl{row}" for row in range(ROWS))
             + " pre_b eq_b dr_b we din dout bl blb vdd vss wiscell_column16",
             f"cdout dout 0 {load_ff:g}f", ""]
    text += cell_ic(cells, label)
    text += [f".ic v(bl)={{{bl:g}*vdd}} v(blb)={{{blb:g}*vdd}}", ""]
    text += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran 5p {cycles.end:.3f}p 0 {max_step_ps:g}p",
             f"wrdata waves.txt {WAVE_VECTORS}",
             f"wrdata cells.txt {cell_vectors(label)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(text)


def sample_time(access: Access) -> float:
    """Nominal DOUT sample of a read, SAMPLE_BEFORE ahead of WL's fall (ps)."""
    return access.wl_fall - SAMPLE_BEFORE * 1e12


def write_or_check(path: Path, text: str, check: bool) -> int:
    """Write a generated deck, or with check compare the committed one with it; 1 when it differs."""
    if check:
        if path.read_text() != text:
            print(f"{path} differs from its writer: run make decks", file=sys.stderr)
            return 1
        print(f"{path} matches its writer")
        return 0
    path.write_text(text)
    print(f"wrote {path}")
    return 0
