"""Liberty files: tables, arcs, senses and differences"""

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from wiscell.measure.curves import MeasureError

CELL = "wiscell_array8x8"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = {"WL": ("cell_rise", "rise_transition"), "PRE_B": ("cell_fall", "fall_transition")}
WORD_LINE = re.compile(r"WL\d+")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
TOKEN = re.compile(r"""(?P<space>[ \t\r\f\v\n]+|\\[ \t\r]*(?=\n|$))|(?P<comment>/\*.*?\*/)
                       |(?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")|(?P<punctuation>[{}():;,])
                       |(?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)""", re.S | re.X)


class LibertyError(MeasureError):
    """A Liberty file that can't be read, or a table or figure that can't be used."""


@dataclass(frozen=True)
class Group:
    """One `kind (args) { ... }` group of a Liberty file."""
    kind: str
    args: tuple
    attributes: dict           # name -> value of each `name : value ;`
    complex: list              # (name, args) of each `name (args) ;`
    groups: list
    line: int = field(default=0, compare=False)


def _tokens(text: str) -> list:
    """(kind, text, line) of each token; kind is the punctuation itself, "string" or "word"."""
    tokens, i, line = [], 0, 1
    while i < len(text):
        match = TOKEN.match(text, i)
        if match is None:
            what = {"/": "a comment", '"': "a string"}.get(text[i])
            raise LibertyError(f"line {line}: " + (f"{what} that is never closed" if what
                                                   else "a backslash that does not end its line"))
        kind, found = match.lastgroup, match.group()
        if kind == "string":
            tokens.append((kind, CONTINUATION.sub("", found[1:-1]), line))
        elif kind in ("punctuation", "word"):
            tokens.append((found if kind == "punctuation" else kind, found, line))
        line, i = line + found.count("\n"), match.end()
    return tokens + [("end", "the end of the text", line)] if tokens else []


class _Parser:
    def __init__(self, tokens: list):
        self.tokens, self.at = tokens, 0

    def take(self, kinds: tuple, what: str, line: int = 0) -> tuple:
        """The next token, of one of the kinds; else an error on the line given or the token's."""
        token = self.tokens[self.at]
        if token[0] not in kinds:
            raise LibertyError(f"line {line or token[2]}: {what} was due, not {token[1]!r}")
        self.at += 1
        return token

    def statement(self, body: dict):
        """Read one statement into a group's body; return the group it opens, or None."""
        _, name, line = self.take(("word",), "a name")
        if self.take((":", "("), f"':' or '(' after {name}")[0] == ":":
            _, value, end = self.take(("word", "string"), f"a value of {name}")
            self.take((";",), f"';' after {name} : {value}", end)
            if name in body["attributes"]:
                raise LibertyError(f"line {line}: {name} is given twice in one group")
            body["attributes"][name] = value
            return None
        args = []
        while self.take(("word", "string", ")"), f"a value or ')' in the parenthesis of {name}")[0] != ")":
            args.append(self.tokens[self.at - 1][1])
            self.at += self.tokens[self.at][0] == ","
        if self.take(("{", ";"), f"';' or '{{' after {name} (...)", self.tokens[self.at - 1][2])[0] == ";":
            body["complex"].append((name, tuple(args)))
            return None
        inner = {"attributes": {}, "complex": [], "groups": []}
        while self.tokens[self.at][0] != "}":
            if self.tokens[self.at][0] == "end":
                raise LibertyError(f"line {line}: the brace of {name} ({', '.join(args)}) is never closed")
            self.statement(inner)
        self.at += 1
        body["groups"].append(Group(name, tuple(args), line=line, **inner))
        return body["groups"][-1]


def parse(text: str) -> Group:
    """Read the Liberty text of one library group."""
    tokens = _tokens(text)
    if not tokens:
        raise LibertyError("line 1: no Liberty text")
    parser = _Parser(tokens)
    library = parser.statement({"attributes": {}, "complex": [], "groups": []})
    if library is None or library.kind != "library":
        raise LibertyError(f"line {tokens[0][2]}: the text starts with {tokens[0][1]}, not a library group")
    left = tokens[parser.at]
    if left[0] != "end":
        what = "a closing brace with no group open" if left[0] == "}" else f"{left[1]!r} after the library's end"
        raise LibertyError(f"line {left[2]}: {what}")
    return library


def _segment(index: tuple, x: float, name: str) -> tuple:
    if not (math.isfinite(x) and index[0] <= x <= index[-1]):
        raise LibertyError(f"{name} {x:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
    i = min(bisect.bisect_right(index, x) - 1, len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


@dataclass(frozen=True)
class Table:
    """A delay or transition table: values_ns[i][j] at slews_ns[i] and loads_pf[j]."""
    kind: str
    slews_ns: tuple
    loads_pf: tuple
    values_ns: tuple

    def __post_init__(self):
        if self.kind not in KINDS:
            raise LibertyError(f"{self.kind!r} is not a table kind ({', '.join(KINDS)})")
        try:
            slews, loads = tuple(map(float, self.slews_ns)), tuple(map(float, self.loads_pf))
            rows = tuple(tuple(map(float, row)) for row in self.values_ns)
        except (TypeError, ValueError):
            raise LibertyError(f"{self.kind}: an index or a row of values that is not numbers") from None
        for name, index in (("index_1 (slew)", slews), ("index_2 (load)", loads)):
            if len(index) < 2 or not all(map(math.isfinite, index)) or any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{self.kind}: {name} {index} is not 2 or more finite numbers, each above the last")
        if len(rows) != len(slews):
            raise LibertyError(f"{self.kind}: {len(rows)} rows of values for {len(slews)} slews")
        for number, row in enumerate(rows, 1):
            if len(row) != len(loads) or not all(map(math.isfinite, row)):
                raise LibertyError(f"{self.kind}: row {number} of values is not {len(loads)} finite numbers: {row}")
        for name, value in (("slews_ns", slews), ("loads_pf", loads), ("values_ns", rows)):
            object.__setattr__(self, name, value)

    def at(self, slew_ns: float, load_pf: float) -> float:
        """The value at a slew and a load, bilinear inside the grid; no extrapolation."""
        i, t = _segment(self.slews_ns, slew_ns, f"{self.kind}: slew (ns)")
        j, u = _segment(self.loads_pf, load_pf, f"{self.kind}: load (pF)")
        v = self.values_ns
        low = (1 - u) * v[i][j] + u * v[i][j + 1]
        high = (1 - u) * v[i + 1][j] + u * v[i + 1][j + 1]
        return (1 - t) * low + t * high


@dataclass(frozen=True)
class Arc:
    """The delay and transition tables of one timing group: related to pin."""
    pin: str
    related: str
    timing_type: str
    tables: dict               # kind -> Table
    line: int = field(default=0, compare=False)


def _complex(group: Group, name: str):
    found = [args for key, args in group.complex if key == name]
    if len(found) > 1:
        raise LibertyError(f"line {group.line}: {name} is given twice in {group.kind}")
    return found[0] if found else None


def _numbers(text: str, line: int) -> tuple:
    fields = [item.strip() for item in text.split(",")]
    bad = [item for item in fields if not NUMBER.fullmatch(item)]
    if bad:
        raise LibertyError(f"line {line}: {bad[0]!r} is not a number")
    return tuple(map(float, fields))


def _table(group: Group, templates: dict) -> Table:
    """A table with its indices given inline or, where it has none, by its lu_table_template."""
    template = templates.get(group.args[0]) if group.args else None
    if template is None:
        raise LibertyError(f"line {group.line}: {group.kind} ({', '.join(group.args)}) names no lu_table_template")
    for variable, meaning in (("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance")):
        if template.attributes.get(variable, meaning) != meaning:
            raise LibertyError(f"line {template.line}: {variable} of {group.args[0]} is not {meaning}")
    indices = []
    for index in ("index_1", "index_2"):
        args = _complex(group, index) or _complex(template, index)
        if not args:
            raise LibertyError(f"line {group.line}: {group.kind} has no {index}, nor has its template")
        indices.append(_numbers(",".join(args), group.line))
    rows = [_numbers(row, group.line) for row in _complex(group, "values") or ()]
    try:
        return Table(group.kind, indices[0], indices[1], tuple(rows))
    except LibertyError as error:
        raise LibertyError(f"line {group.line}: {error}") from None


def _arcs(library: Group, cell: str) -> list:
    if library.attributes.get("time_unit", "1ns").replace(" ", "").lower() != "1ns":
        raise LibertyError(f"time_unit is {library.attributes['time_unit']}, not 1ns")
    unit = _complex(library, "capacitive_load_unit")
    if unit is not None and (len(unit) != 2 or not NUMBER.fullmatch(unit[0]) or float(unit[0]) != 1
                             or unit[1].lower() != "pf"):
        raise LibertyError(f"capacitive_load_unit is ({', '.join(unit)}), not (1, pf)")
    templates = {g.args[0]: g for g in library.groups if g.kind == "lu_table_template" and g.args}
    cells = [g for g in library.groups if g.kind == "cell" and g.args == (cell,)]
    if len(cells) != 1:
        raise LibertyError(f"{len(cells)} groups cell ({cell}) in library ({', '.join(library.args)}), not one")
    arcs = []
    for pin in (g for g in cells[0].groups if g.kind == "pin"):
        if len(pin.args) != 1:
            raise LibertyError(f"line {pin.line}: pin ({', '.join(pin.args)}) does not name one pin")
        for timing in (g for g in pin.groups if g.kind == "timing"):
            related = timing.attributes.get("related_pin", "").strip()
            if not related:
                raise LibertyError(f"line {timing.line}: a timing group of pin {pin.args[0]} has no related_pin")
            tables = {}
            for group in (g for g in timing.groups if g.kind in KINDS):
                if group.kind in tables:
                    raise LibertyError(f"line {group.line}: a second {group.kind} in one timing group")
                tables[group.kind] = _table(group, templates)
            if tables:
                arcs.append(Arc(pin.args[0], related, timing.attributes.get("timing_type", "combinational"),
                                tables, line=timing.line))
    return arcs


def read_arcs(path, cell: str = CELL) -> list:
    """The delay arcs of a cell: each timing group of a pin that holds a delay or transition table."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        return _arcs(parse(path.read_text()), cell)
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def expected_arcs(rows: int = 8, columns: int = 8) -> list:
    """(related, pin) of each arc the array must have: every WL to every DOUT, then PRE_B to every DOUT."""
    pairs = [(f"WL{r}", f"DOUT{c}") for r in range(rows) for c in range(columns)]
    return pairs + [("PRE_B", f"DOUT{c}") for c in range(columns)]


def count_present(arcs, expected) -> int:
    """How many expected pairs have an arc, each pair counted once."""
    return len({(arc.related, arc.pin) for arc in arcs} & set(expected))


def sense_errors(arcs, expected=None) -> list:
    """One message per fault: an arc outside the expected pairs (the 8x8 array's by default), a pair
    given twice, or an arc whose tables are not those of its sense."""
    expected = set(expected_arcs() if expected is None else expected)
    errors, seen = [], {}
    for arc in arcs:
        pair = (arc.related, arc.pin)
        seen[pair] = seen.get(pair, 0) + 1
        where = f"{arc.pin} from {arc.related} (line {arc.line})"
        if pair not in expected:
            errors.append(f"{where}: not an arc of the array")
            continue
        sense = "WL" if WORD_LINE.fullmatch(arc.related) else arc.related
        need = SENSES.get(sense, ())
        errors += [f"{where}: holds {kind}, which an arc from {sense} must not" for kind in KINDS
                   if kind in arc.tables and kind not in need]
        errors += [f"{where}: lacks {kind}" for kind in need if kind not in arc.tables]
    errors += [f"{pin} from {related}: given {count} times" for (related, pin), count in seen.items()
               if count > 1 and (related, pin) in expected]
    return errors


def difference(measured_ps: float, table_ps: float, share: float = 0.05, floor_ps: float = 2.0) -> tuple:
    """(percent of the table value, ps, share of the bound), the first two signed (measured less table).

    The bound is max(share * table, floor_ps), so a share of the bound <= 1 is within 5 % or 2 ps.
    """
    if not all(math.isfinite(x) for x in (measured_ps, table_ps, share, floor_ps)):
        raise LibertyError(f"a figure that is not finite: measured {measured_ps}, table {table_ps}, "
                           f"share {share}, floor {floor_ps}")
    if table_ps <= 0:
        raise LibertyError(f"a table value of {table_ps:g} ps, not above 0")
    bound = max(share * table_ps, floor_ps)
    if share < 0 or floor_ps < 0 or bound <= 0:
        raise LibertyError(f"a share of {share:g} and a floor of {floor_ps:g} ps leave no bound")
    gap = measured_ps - table_ps
    return 100 * gap / table_ps, gap, abs(gap) / bound


def worst(items) -> tuple:
    """The (label, share) with the greatest share; the first of equals."""
    found = None
    for label, share in items:
        if not math.isfinite(share):
            raise LibertyError(f"{label}: a share of {share}, not a finite number")
        if found is None or share > found[1]:
            found = (label, share)
    if found is None:
        raise LibertyError("no figures to pick the worst of")
    return found
