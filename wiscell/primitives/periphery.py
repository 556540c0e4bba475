"""Column periphery cells"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import Box, Drawing, mcon_at
from wiscell.primitives.guard_ring import INNER_BAR, GuardRing
from wiscell.primitives.strip import PAD_HALF, VIA_PAD_HALF, Gate, Node, Strip, gate_contact, li_to_met1, met1_to_met2
from wiscell.primitives.tap import RAIL
from wiscell.tech import RULES
from wiscell.units import RuleError
from wiscell.views.spice import Subcircuit

# Core frame, shared by every periphery core so that cores stack. From the
# west: the pMOS in the n-well, the pMOS gate contact lane, the BL and BLB
# rails over the lane of the N+ ring's inner bar, the nMOS gate contact lane,
# then the nMOS. Metal 1 over the pMOS and the nMOS is free for jumpers.
P_EAST = 2000
P_CONTACT = P_EAST + RULES.poly_licon_to_pdiff + RULES.licon // 2
BL_X = P_CONTACT + PAD_HALF + RULES.met1_space + RAIL // 2
BLB_X = BL_X + RAIL + RULES.met1_space
N_CONTACT = BLB_X + RAIL // 2 + RULES.met1_space + PAD_HALF
BAR_WEST = P_CONTACT + RULES.licon // 2 + RULES.poly_licon_to_diff
BAR_EAST = BAR_WEST + INNER_BAR
NWELL_EDGE = BAR_EAST + RULES.nwell_over_ntap
N_WEST = max(N_CONTACT + RULES.licon // 2 + RULES.poly_licon_to_diff,
             BAR_EAST + 2 * RULES.implant_over_diff + RULES.implant_space)
CORE_WIDTH = 6400

# Metal 1 rails that run through every core
RAILS = {"VDD": 250, "BL": BL_X, "BLB": BLB_X, "VSS": CORE_WIDTH - 250}

# Metal 2 tracks of the bottom cores, and the write driver's WE jumper on metal 1
DOUT_X = 4400
DIN_X = 4900
WE_X = 5400

# Bottom of the devices
BOTTOM = RULES.ndiff_to_nwell


def draw_frame(drawing: Drawing) -> None:
    """Draw the n-well and the through rails with their pins."""
    drawing.rect(tech.NWELL, 0, 0, NWELL_EDGE, drawing.height)
    for name, x in RAILS.items():
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
        box = drawing.rect(tech.MET1, x - RAIL // 2, 0, x + RAIL // 2, drawing.height)
        drawing.pin(name, tech.MET1, box, use=use, edges="NS")


def gate_in_lane(drawing: Drawing, strip: Strip, gates: list, lane_x: int, y: int) -> Box:
    """Join gates of a strip by poly in a contact lane and contact them there at height y; return the licon."""
    half = RULES.licon // 2
    west = lane_x - half - RULES.poly_over_licon
    east = lane_x + half + RULES.poly_over_licon
    lows, highs = [y - half - RULES.poly_over_licon_end], [y + half + RULES.poly_over_licon_end]
    for index in gates:
        box = strip.gate_box(index)
        if lane_x < strip.x0:
            drawing.rect(tech.POLY, west, box.y0, strip.x0, box.y1)
        else:
            drawing.rect(tech.POLY, strip.x1, box.y0, east, box.y1)
        lows.append(box.y0)
        highs.append(box.y1)
    drawing.rect(tech.POLY, west, min(lows), east, max(highs))
    pad = gate_contact(drawing, lane_x, y)
    return Box(pad.x0, pad.y0 + RULES.li_over_licon_end, pad.x1, pad.y1 - RULES.li_over_licon_end)


def li_run(drawing: Drawing, licon: Box, x: int, mcon: bool = True) -> None:
    """Run li east or west from a licon row to a rail at x, and drop an mcon under the rail."""
    reach = RULES.mcon // 2 + RULES.li_over_licon_end
    drawing.rect(tech.LI, min(licon.x0, x - reach), licon.y0, max(licon.x1, x + reach), licon.y1)
    if mcon:
        mcon_at(drawing, x, licon.center[1])


def implant_cover(drawing: Drawing, strips: list) -> None:
    """Cover strips of one kind with one implant box, so that stacked strips keep no implant gap."""
    over = RULES.implant_over_diff
    implant = tech.NSDM if strips[0].kind == "n" else tech.PSDM
    drawing.rect(implant, min(s.x0 for s in strips) - over, min(s.y0 for s in strips) - over,
                 max(s.x1 for s in strips) + over, max(s.y1 for s in strips) + over)


def jumper(drawing: Drawing, x: int, rows: list) -> Box:
    """Join node rows by a metal 1 jumper at x, with an mcon on each."""
    for row in rows:
        li_to_met1(drawing, x, row.center[1])
    low = min(row.center[1] for row in rows) - PAD_HALF
    high = max(row.center[1] for row in rows) + PAD_HALF
    return drawing.rect(tech.MET1, x - PAD_HALF, low, x + PAD_HALF, high)


def lane_control(drawing: Drawing, strip: Strip, gates: list, name: str, y: int) -> Box:
    """Contact gates in the pMOS lane at height y and bring them up to their control strap."""
    gate_in_lane(drawing, strip, gates, P_CONTACT, y)
    li_to_met1(drawing, P_CONTACT, y)
    # Set the via 20 nm west, so that its pad keeps met1.2 from the BL rail.
    return control_strap(drawing, name, P_CONTACT - 20, y)


def control_strap(drawing: Drawing, name: str, x: int, y: int) -> Box:
    """Bring a gate's metal 1 pad up to an east-west metal 2 strap that carries the pin."""
    via = met1_to_met2(drawing, x, y)
    strap = drawing.rect(tech.MET2, 0, via.y0, drawing.width, via.y1)
    drawing.pin(name, tech.MET2, strap, direction="INPUT", edges="EW")
    return strap


@dataclass(frozen=True)
class SenseInverterCore:
    """LO-skewed inverter on BLB driving DOUT.

    One pMOS finger against an nMOS in two fingers. The gates are contacted
    level with the bottom row in both lanes and joined to the BLB rail on li.
    DOUT leaves on metal 2 at the south edge, and DIN passes through on metal 2
    for the write driver above. Above the inverter, the same devices with their
    gates on BL and their sources and drains on their own supply load BL as
    the inverter loads BLB, so that the equaliser and the pull-up see balanced
    lines.
    """

    p_width: int = 420
    n_width: int = 1000
    name: str = "wiscell_sense_inverter_core"

    @property
    def p_strip(self) -> Strip:
        return Strip("p", P_EAST - self.p_width, BOTTOM, self.p_width, (Node("VDD"), Gate("BLB"), Node("DOUT")), "MP")

    @property
    def n_strip(self) -> Strip:
        return Strip("n", N_WEST, BOTTOM, self.n_width,
                     (Node("VSS"), Gate("BLB"), Node("DOUT"), Gate("BLB"), Node("VSS")), "MN")

    @property
    def dummy_y(self) -> int:
        return max(self.p_strip.y1, self.n_strip.y1) + RULES.diff_space

    @property
    def p_dummy(self) -> Strip:
        return Strip("p", P_EAST - self.p_width, self.dummy_y, self.p_width, (Node("VDD"), Gate("BL"), Node("VDD")), "MDP")

    @property
    def n_dummy(self) -> Strip:
        return Strip("n", N_WEST, self.dummy_y, self.n_width,
                     (Node("VSS"), Gate("BL"), Node("VSS"), Gate("BL"), Node("VSS")), "MDN")

    @property
    def ports(self) -> tuple:
        return ("BLB", "DOUT", "VDD", "VSS", "BL", "DIN")

    def netlist(self) -> Subcircuit:
        devices = self.p_strip.devices() + self.n_strip.devices() + self.p_dummy.devices() + self.n_dummy.devices()
        return Subcircuit(self.name, self.ports, devices, "LO-skewed sense inverter, with its dummy load on BL")

    @property
    def height(self) -> int:
        return self.n_dummy.y1 + RULES.ndiff_to_nwell

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, CORE_WIDTH, self.height)
        p_strip, n_strip = self.p_strip, self.n_strip
        p_rows = p_strip.draw(drawing)
        n_rows = n_strip.draw(drawing)
        draw_frame(drawing)

        # Sources to the rails
        li_run(drawing, p_rows[0], RAILS["VDD"])
        li_run(drawing, n_rows[0], RAILS["VSS"])
        li_run(drawing, n_rows[4], RAILS["VSS"])

        # Gates contacted level with the bottom row, joined to the BLB rail on li
        y = p_rows[0].center[1]
        west = gate_in_lane(drawing, p_strip, [1], P_CONTACT, y)
        east = gate_in_lane(drawing, n_strip, [1, 3], N_CONTACT, y)
        drawing.rect(tech.LI, west.x0, west.y0, east.x1, east.y1)
        mcon_at(drawing, RAILS["BLB"], y)

        # DOUT row across both strips, down to the south edge on metal 2
        dout = n_rows[2]
        li_run(drawing, Box(p_rows[2].x0, dout.y0, dout.x1, dout.y1), DOUT_X)
        li_to_met1(drawing, DOUT_X, dout.center[1])
        via = met1_to_met2(drawing, DOUT_X, dout.center[1])
        track = drawing.rect(tech.MET2, via.x0, 0, via.x1, via.y1)
        drawing.pin("DOUT", tech.MET2, track, direction="OUTPUT", edges="S")

        # Dummy load on BL, its gates joined to the BL rail on li
        p_dummy, n_dummy = self.p_dummy, self.n_dummy
        p_rows = p_dummy.draw(drawing)
        n_rows = n_dummy.draw(drawing)
        implant_cover(drawing, [p_strip, p_dummy])
        implant_cover(drawing, [n_strip, n_dummy])
        for row in (p_rows[0], p_rows[2]):
            li_run(drawing, row, RAILS["VDD"])
        for row in (n_rows[0], n_rows[2], n_rows[4]):
            li_run(drawing, row, RAILS["VSS"])
        y = p_rows[0].center[1]
        west = gate_in_lane(drawing, p_dummy, [1], P_CONTACT, y)
        east = gate_in_lane(drawing, n_dummy, [1, 3], N_CONTACT, y)
        drawing.rect(tech.LI, west.x0, west.y0, east.x1, east.y1)
        mcon_at(drawing, RAILS["BL"], y)

        # DIN passes through
        din = drawing.rect(tech.MET2, DIN_X - VIA_PAD_HALF, 0, DIN_X + VIA_PAD_HALF, self.height)
        drawing.pin("DIN", tech.MET2, din, direction="INPUT", edges="NS")
        return drawing


def sense_inverter() -> GuardRing:
    return GuardRing(SenseInverterCore(), "wiscell_sense_inverter")


@dataclass(frozen=True)
class PullupCore:
    """Three-transistor cross-coupled bit-line pull-up.

    Three strips stacked from the south: the DR_B device (VDD, DR_B, X), then
    each half of the cross-coupled pair (X, BLB, BL and X, BL, BLB). A metal 1
    jumper joins the three X rows. Each gate is contacted in the lane east of
    its strip.
    """

    pair_width: int = 420
    drive_width: int = 840
    name: str = "wiscell_bitline_pullup_core"

    @property
    def drive(self) -> Strip:
        return Strip("p", P_EAST - self.drive_width, BOTTOM, self.drive_width,
                     (Node("VDD"), Gate("DR_B"), Node("X")), "MD")

    @property
    def pair(self) -> tuple:
        first = Strip("p", P_EAST - self.pair_width, self.drive.y1 + RULES.diff_space, self.pair_width,
                      (Node("X"), Gate("BLB"), Node("BL")), "MP")
        second = Strip("p", P_EAST - self.pair_width, first.y1 + RULES.diff_space, self.pair_width,
                       (Node("X"), Gate("BL"), Node("BLB")), "MQ")
        return first, second

    @property
    def ports(self) -> tuple:
        return ("BL", "BLB", "DR_B", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        first, second = self.pair
        return Subcircuit(self.name, self.ports, self.drive.devices() + first.devices() + second.devices(),
                          "cross-coupled bit-line pull-up")

    @property
    def height(self) -> int:
        return self.pair[1].y1 + RULES.ndiff_to_nwell

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, CORE_WIDTH, self.height)
        drive = self.drive
        first, second = self.pair
        d = drive.draw(drawing)
        a = first.draw(drawing)
        b = second.draw(drawing)
        implant_cover(drawing, [drive, first, second])
        draw_frame(drawing)

        # Rows to the rails, and the X jumper
        li_run(drawing, d[0], RAILS["VDD"])
        li_run(drawing, a[2], RAILS["BL"])
        li_run(drawing, b[2], RAILS["BLB"])
        jumper(drawing, P_EAST - self.pair_width // 2, [d[2], a[0], b[0]])

        # Pair gates contacted level with their X rows, on li to the opposite rail
        li_run(drawing, gate_in_lane(drawing, first, [1], P_CONTACT, a[0].center[1]), RAILS["BLB"])
        li_run(drawing, gate_in_lane(drawing, second, [1], P_CONTACT, b[0].center[1]), RAILS["BL"])

        # DR_B gate up to its strap
        lane_control(drawing, drive, [1], "DR_B", drive.gate_box(1).center[1])
        return drawing


def bitline_pullup() -> GuardRing:
    return GuardRing(PullupCore(), "wiscell_bitline_pullup")


@dataclass(frozen=True)
class PrechargeCore:
    """Precharge pair on PRE_B and the equaliser on EQ_B, with the inverter that makes EQ.

    pMOS strips from the south: the inverter (VDD, EQ_B, EQ), the equaliser
    fingers between alternate BL and BLB rows, and the precharge pair (BL,
    PRE_B, VDD, PRE_B, BLB). nMOS strips: the inverter level with its pMOS,
    then the equaliser fingers, whose rows line up with the pMOS equaliser's
    so that rows of one net meet on its rail.

    The nMOS equaliser is 0.25 um long: near VDD/2 at ss, 1.62 V, -40 C the
    kit's models give it more current than at 0.15 um.
    """

    precharge_width: int = 1000
    equaliser_p_width: int = 1000
    equaliser_p_fingers: int = 4
    equaliser_n_width: int = 500
    equaliser_n_length: int = 250
    equaliser_n_fingers: int = 4
    inverter_p_width: int = 1000
    inverter_n_width: int = 420
    name: str = "wiscell_precharge_core"

    @property
    def inverter(self) -> tuple:
        p = Strip("p", P_EAST - self.inverter_p_width, BOTTOM, self.inverter_p_width,
                  (Node("VDD"), Gate("EQ_B"), Node("EQ")), "MIP")
        n = Strip("n", N_WEST, BOTTOM, self.inverter_n_width, (Node("VSS"), Gate("EQ_B"), Node("EQ")), "MIN")
        return p, n

    @staticmethod
    def fingers(count: int, gate: str, length: int, extra: int) -> tuple:
        items = [Node("BL")]
        for index in range(count):
            last = index == count - 1
            items += [Gate(gate, length), Node("BLB" if index % 2 == 0 else "BL", True, 0 if last else extra)]
        return tuple(items)

    @property
    def equaliser(self) -> tuple:
        y = self.inverter[0].y1 + RULES.diff_space
        extra = max(0, self.equaliser_n_length - RULES.poly_width)
        p = Strip("p", P_EAST - self.equaliser_p_width, y + extra, self.equaliser_p_width,
                  self.fingers(self.equaliser_p_fingers, "EQ_B", RULES.poly_width, extra), "MEP")
        n = Strip("n", N_WEST, y, self.equaliser_n_width,
                  self.fingers(self.equaliser_n_fingers, "EQ", self.equaliser_n_length, 0), "MEN")
        return p, n

    @property
    def precharge(self) -> Strip:
        y = max(strip.y1 for strip in self.equaliser) + RULES.diff_space
        return Strip("p", P_EAST - self.precharge_width, y, self.precharge_width,
                     (Node("BL"), Gate("PRE_B"), Node("VDD"), Gate("PRE_B"), Node("BLB")), "MPC")

    @property
    def ports(self) -> tuple:
        return ("BL", "BLB", "PRE_B", "EQ_B", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        devices = ()
        for strip in (*self.inverter, *self.equaliser, self.precharge):
            devices += strip.devices()
        return Subcircuit(self.name, self.ports, devices, "precharge pair and equaliser")

    @property
    def height(self) -> int:
        return self.precharge.y1 + RULES.ndiff_to_nwell

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, CORE_WIDTH, self.height)
        inverter_p, inverter_n = self.inverter
        equaliser_p, equaliser_n = self.equaliser
        precharge = self.precharge
        if self.equaliser_p_fingers != self.equaliser_n_fingers:
            raise RuleError(f"{self.name}: the pMOS and nMOS equalisers need the same finger count, "
                            f"so that their rows line up")
        ip = inverter_p.draw(drawing)
        in_ = inverter_n.draw(drawing)
        ep = equaliser_p.draw(drawing)
        en = equaliser_n.draw(drawing)
        pc = precharge.draw(drawing)
        implant_cover(drawing, [inverter_p, equaliser_p, precharge])
        implant_cover(drawing, [inverter_n, equaliser_n])
        draw_frame(drawing)

        # Supply rows
        li_run(drawing, ip[0], RAILS["VDD"])
        li_run(drawing, in_[0], RAILS["VSS"])
        li_run(drawing, pc[2], RAILS["VDD"])

        # Bit-line rows, from both sides onto the rails; the nMOS rows meet the pMOS rows' mcons on li
        for strip, rows in ((equaliser_p, ep), (equaliser_n, en)):
            for index, row in rows.items():
                li_run(drawing, row, RAILS[strip.items[index].net], strip is equaliser_p)
        li_run(drawing, pc[0], RAILS["BL"])
        li_run(drawing, pc[4], RAILS["BLB"])

        # Inverter: gates joined on li level with the supply rows, EQ row across
        y = ip[0].center[1]
        west = gate_in_lane(drawing, inverter_p, [1], P_CONTACT, y)
        east = gate_in_lane(drawing, inverter_n, [1], N_CONTACT, y)
        drawing.rect(tech.LI, west.x0, west.y0, east.x1, east.y1)
        half = RULES.licon // 2
        pad = half + RULES.poly_over_licon
        eq_x = N_WEST + max(self.inverter_n_width, self.equaliser_n_width) + RULES.poly_licon_to_diff + half
        eq_x += (-eq_x) % 5
        li_run(drawing, Box(ip[2].x0, in_[2].y0, in_[2].x1, in_[2].y1), eq_x)

        # EQ to the nMOS equaliser gates, joined and contacted east of their strip
        gates = [equaliser_n.gate_box(index) for index in range(1, len(equaliser_n.items), 2)]
        for gate in gates:
            drawing.rect(tech.POLY, equaliser_n.x1, gate.y0, eq_x + pad, gate.y1)
        drawing.rect(tech.POLY, eq_x - pad, gates[0].y0, eq_x + pad, gates[-1].y1)
        y_eq = gates[0].center[1]
        gate_contact(drawing, eq_x, y_eq)
        jumper(drawing, eq_x, [in_[2], Box(eq_x - half, y_eq - half, eq_x + half, y_eq + half)])

        # EQ_B: the pMOS equaliser gates joined west of their strip, down to the inverter's gates
        gates = [equaliser_p.gate_box(index) for index in range(1, len(equaliser_p.items), 2)]
        eqb_x = equaliser_p.x0 - RULES.poly_licon_to_pdiff - half
        eqb_x -= eqb_x % 5
        for gate in gates:
            drawing.rect(tech.POLY, eqb_x - pad, gate.y0, equaliser_p.x0, gate.y1)
        drawing.rect(tech.POLY, eqb_x - pad, gates[0].y0, eqb_x + pad, gates[-1].y1)
        y_eqb = gates[0].center[1]
        gate_contact(drawing, eqb_x, y_eqb)
        li_to_met1(drawing, eqb_x, y_eqb)
        li_to_met1(drawing, P_CONTACT, y)
        drawing.rect(tech.MET1, eqb_x - PAD_HALF, y - PAD_HALF, eqb_x + PAD_HALF, y_eqb + PAD_HALF)
        drawing.rect(tech.MET1, eqb_x - PAD_HALF, y - PAD_HALF, P_CONTACT + PAD_HALF, y + PAD_HALF)
        control_strap(drawing, "EQ_B", eqb_x, y_eqb)

        # PRE_B: both precharge gates contacted in the lane between the bit-line rows
        y = (pc[0].y1 + pc[4].y0) // 2
        y -= y % 5
        lane_control(drawing, precharge, [1, 3], "PRE_B", y)
        return drawing


def precharge() -> GuardRing:
    return GuardRing(PrechargeCore(), "wiscell_precharge")


@dataclass(frozen=True)
class WriteDriverCore:
    """Two clocked inverters onto BL and BLB, with the inverters that make DINB and WEB.

    Four levels from the south, each a pMOS strip beside an nMOS strip: the
    DIN inverter, the BL driver (VDD, DINB, WEB, BL beside two nMOS stacks
    VSS, DINB, WE, BL, WE, DINB, VSS that share the BL row), the BLB driver
    (the same on DIN), and the WE inverter with the WE strap.
    DIN enters on metal 2 at the south edge. The pMOS WEB gates are contacted
    west of their strips on a metal 1 jumper, and the nMOS WE gates east of
    theirs on another.
    """

    driver_p_width: int = 840
    driver_n_width: int = 1000
    inverter_p_width: int = 840
    inverter_n_width: int = 420
    name: str = "wiscell_write_driver_core"

    def inverter(self, y: int, net: str, out: str, tag: str) -> tuple:
        p = Strip("p", P_EAST - self.inverter_p_width, y, self.inverter_p_width,
                  (Node("VDD"), Gate(net), Node(out)), f"M{tag}P")
        n = Strip("n", N_WEST, y, self.inverter_n_width, (Node("VSS"), Gate(net), Node(out)), f"M{tag}N")
        return p, n

    def driver(self, y: int, data: str, line: str, tag: str) -> tuple:
        p = Strip("p", P_EAST - self.driver_p_width, y, self.driver_p_width,
                  (Node("VDD"), Gate(data), Node(f"{tag}P", False), Gate("WEB"), Node(line)), f"M{tag}P")
        n = Strip("n", N_WEST, y, self.driver_n_width,
                  (Node("VSS"), Gate(data), Node(f"{tag}N", False), Gate("WE"), Node(line),
                   Gate("WE"), Node(f"{tag}M", False), Gate(data), Node("VSS")), f"M{tag}N")
        return p, n

    @property
    def levels(self) -> list:
        levels = [self.inverter(BOTTOM, "DIN", "DINB", "I")]
        levels.append(self.driver(max(s.y1 for s in levels[-1]) + RULES.diff_space, "DINB", "BL", "A"))
        levels.append(self.driver(max(s.y1 for s in levels[-1]) + RULES.diff_space, "DIN", "BLB", "B"))
        levels.append(self.inverter(max(s.y1 for s in levels[-1]) + RULES.diff_space, "WE", "WEB", "W"))
        return levels

    @property
    def ports(self) -> tuple:
        return ("BL", "BLB", "WE", "DIN", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        devices = ()
        for p, n in self.levels:
            devices += p.devices() + n.devices()
        return Subcircuit(self.name, self.ports, devices, "write driver, two clocked inverters")

    @property
    def height(self) -> int:
        return max(s.y1 for s in self.levels[-1]) + RULES.ndiff_to_nwell

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, CORE_WIDTH, self.height)
        levels = self.levels
        rows = [(p.draw(drawing), n.draw(drawing)) for p, n in levels]
        implant_cover(drawing, [p for p, _ in levels])
        implant_cover(drawing, [n for _, n in levels])
        draw_frame(drawing)
        half = RULES.licon // 2
        web_x = P_EAST - self.driver_p_width - RULES.poly_endcap - RULES.poly_space - RULES.poly_over_licon - half
        web_x -= web_x % 5

        # Supply rows
        for (p_rows, n_rows) in rows:
            li_run(drawing, p_rows[0], RAILS["VDD"])
            li_run(drawing, n_rows[0], RAILS["VSS"])

        # DIN inverter: gates on li level with the supply rows, DIN in on metal 2
        (ip, in_), (iw_p, iw_n) = rows[0], rows[3]
        y = ip[0].center[1]
        west = gate_in_lane(drawing, levels[0][0], [1], P_CONTACT, y)
        east = gate_in_lane(drawing, levels[0][1], [1], N_CONTACT, y)
        drawing.rect(tech.LI, west.x0, west.y0, east.x1, east.y1)
        li_to_met1(drawing, N_CONTACT, y)
        drawing.rect(tech.MET1, N_CONTACT, y - PAD_HALF, DIN_X, y + PAD_HALF)
        met1_to_met2(drawing, DIN_X, y)
        drawing.rect(tech.LI, ip[2].x0, in_[2].y0, in_[2].x1, in_[2].y1)

        # Drivers: data gates joined across both lanes, WEB west and WE east
        web_rows, we_pads = [], []
        for index in (1, 2):
            p_strip, n_strip = levels[index]
            p_rows, n_rows = rows[index]
            line = "BL" if index == 1 else "BLB"
            li_run(drawing, p_rows[4], RAILS[line])
            li_run(drawing, n_rows[4], RAILS[line], False)
            li_run(drawing, n_rows[8], RAILS["VSS"])
            # Set the contact below the gate, so that its pad keeps poly.2 from the WEB and WE end caps.
            y = p_strip.gate_box(1).y0 - 20
            west = gate_in_lane(drawing, p_strip, [1], P_CONTACT, y)
            east = gate_in_lane(drawing, n_strip, [1], N_CONTACT, y)
            drawing.rect(tech.LI, west.x0, west.y0, east.x1, east.y1)

            # Contact the upper data gate on its own above it, clear of the WE gates' end caps
            upper_y = n_strip.gate_box(7).y1 + 15
            upper = gate_in_lane(drawing, n_strip, [7], N_CONTACT, upper_y)
            jumper(drawing, N_CONTACT, [east, upper])
            if index == 1:
                # DINB up from the DIN inverter's output row on a jumper in the pMOS lane
                jumper(drawing, P_CONTACT, [in_[2], west])
            else:
                drawing.rect(tech.MET1, N_CONTACT, y - PAD_HALF, DIN_X, y + PAD_HALF)
                via = met1_to_met2(drawing, DIN_X, y)
                track = drawing.rect(tech.MET2, via.x0, 0, via.x1, via.y1)
                drawing.pin("DIN", tech.MET2, track, direction="INPUT", edges="S")

            # WEB gate west of the pMOS strip, WE gate east of the nMOS strip
            gate = p_strip.gate_box(3)
            drawing.rect(tech.POLY, web_x - half - RULES.poly_over_licon, gate.y0, p_strip.x0, gate.y1)
            gate_contact(drawing, web_x, gate.center[1])
            web_rows.append(Box(web_x - half, gate.center[1] - half, web_x + half, gate.center[1] + half))
            pad = half + RULES.poly_over_licon
            first, second = n_strip.gate_box(3), n_strip.gate_box(5)
            for gate in (first, second):
                drawing.rect(tech.POLY, n_strip.x1, gate.y0, WE_X + pad, gate.y1)
            drawing.rect(tech.POLY, WE_X - pad, first.y0, WE_X + pad, second.y1)
            y = n_rows[4].center[1]
            gate_contact(drawing, WE_X, y)
            we_pads.append(Box(WE_X - half, y - half, WE_X + half, y + half))

        # WE inverter: gates on li level with the supply rows, up to the WE strap
        y = iw_p[0].center[1]
        west = gate_in_lane(drawing, levels[3][0], [1], P_CONTACT, y)
        east = gate_in_lane(drawing, levels[3][1], [1], N_CONTACT, y)
        drawing.rect(tech.LI, west.x0, west.y0, east.x1, east.y1)
        li_to_met1(drawing, P_CONTACT, y)
        control_strap(drawing, "WE", P_CONTACT - 20, y)
        jumper(drawing, WE_X, we_pads)
        drawing.rect(tech.MET1, WE_X - PAD_HALF, we_pads[0].center[1], WE_X + PAD_HALF, y + PAD_HALF)
        met1_to_met2(drawing, WE_X, y)

        # WEB from the WE inverter's output row down to both pMOS WEB gates
        output = Box(iw_p[2].x0, iw_n[2].y0, iw_n[2].x1, iw_n[2].y1)
        drawing.rect(tech.LI, web_x - RULES.mcon // 2 - RULES.li_over_licon_end, output.y0, output.x1, output.y1)
        jumper(drawing, web_x, web_rows + [output])
        return drawing


def write_driver() -> GuardRing:
    return GuardRing(WriteDriverCore(), "wiscell_write_driver")
