"""SKY130 layers, rules and devices"""

from dataclasses import dataclass, field, fields

from wiscell.units import RuleError, length


# GDS numbers of the sky130A layer map
@dataclass(frozen=True)
class Layer:
    name: str
    gds: int
    datatype: int


NWELL = Layer("nwell", 64, 20)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
POLY = Layer("poly", 66, 20)
LICON = Layer("licon1", 66, 44)
NPC = Layer("npc", 95, 20)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
LI = Layer("li1", 67, 20)
LI_LABEL = Layer("li1.label", 67, 5)
LI_PIN = Layer("li1.pin", 67, 16)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
MET1_LABEL = Layer("met1.label", 68, 5)
MET1_PIN = Layer("met1.pin", 68, 16)
VIA1 = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
MET2_LABEL = Layer("met2.label", 69, 5)
MET2_PIN = Layer("met2.pin", 69, 16)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20)
MET3_LABEL = Layer("met3.label", 70, 5)
MET3_PIN = Layer("met3.pin", 70, 16)
BOUNDARY = Layer("prBoundary", 235, 4)

# Label and pin layers of each routing layer
LABEL_OF = {LI: LI_LABEL, MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL}
PIN_OF = {LI: LI_PIN, MET1: MET1_PIN, MET2: MET2_PIN, MET3: MET3_PIN}

# Routing layers as LEF names them
LEF_NAME = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3"}


def rule(value: int, deck: str, number: str):
    """A rule value with the deck and rule number it comes from."""
    return field(default=value, metadata={"deck": deck, "rule": number})


@dataclass(frozen=True)
class Rules:
    """Design rules in nm, each under the number that the kit's DRC decks print for it.

    "Magic" is the DRC section of the sky130A Magic technology and "KLayout" the
    sky130A KLayout DRC deck. The tests compare every value with its deck.
    """

    # Diffusion and tap
    diff_width: int = rule(150, "Magic", "diff/tap.1")
    gate_width: int = rule(420, "Magic", "diff/tap.2")  # transistor width
    diff_space: int = rule(270, "Magic", "diff/tap.3")
    nwell_over_pdiff: int = rule(180, "Magic", "diff/tap.8")
    ndiff_to_nwell: int = rule(340, "Magic", "diff/tap.9")
    nwell_over_ntap: int = rule(180, "Magic", "diff/tap.10")
    ptap_to_nwell: int = rule(130, "Magic", "diff/tap.11")
    tap_area: int = rule(70110, "Magic", "nsd.10b")  # in nm2

    # Well
    nwell_width: int = rule(840, "Magic", "nwell.1")
    nwell_space: int = rule(1270, "Magic", "nwell.2a")

    # Poly
    poly_width: int = rule(150, "Magic", "poly.1a")
    poly_space: int = rule(210, "Magic", "poly.2")
    poly_to_diff: int = rule(75, "Magic", "poly.4")
    diff_past_gate: int = rule(250, "Magic", "poly.7")
    poly_endcap: int = rule(130, "Magic", "poly.8")

    # Local interconnect contact
    licon: int = rule(170, "Magic", "licon.1")
    licon_space: int = rule(170, "Magic", "licon.2")
    diff_over_licon: int = rule(40, "Magic", "licon.5a")
    diff_over_licon_end: int = rule(60, "Magic", "licon.5c")  # in one direction
    tap_over_licon_end: int = rule(120, "Magic", "licon.7")  # in one direction
    poly_over_licon: int = rule(50, "Magic", "licon.8")
    poly_over_licon_end: int = rule(80, "Magic", "licon.8a")  # in one direction
    licon_to_gate: int = rule(55, "Magic", "licon.11")
    poly_licon_to_diff: int = rule(190, "Magic", "licon.14")
    poly_licon_to_pdiff: int = rule(235, "Magic", "licon.9 + psdm.5a")
    npc_to_diff_licon: int = rule(90, "KLayout", "licon.4")
    npc_width: int = rule(270, "KLayout", "npc.1")
    npc_space: int = rule(270, "KLayout", "npc.2")

    # Implants
    implant_space: int = rule(380, "KLayout", "nsdm.1")
    implant_width: int = rule(380, "KLayout", "nsdm.2")
    implant_over_diff: int = rule(125, "Magic", "psd.5a")  # enclosure of diffusion by nsdm or psdm

    # Local interconnect
    li_width: int = rule(170, "Magic", "li.1")
    li_space: int = rule(170, "Magic", "li.3")
    li_over_licon_end: int = rule(80, "Magic", "li.5")  # in one direction
    li_area: int = rule(56100, "Magic", "li.6")  # in nm2

    # Metal 1 and its contact
    mcon: int = rule(170, "Magic", "mcon.1")
    mcon_space: int = rule(190, "Magic", "mcon.2")
    met1_width: int = rule(140, "Magic", "met1.1")
    met1_space: int = rule(140, "Magic", "met1.2")
    met1_over_mcon: int = rule(30, "Magic", "met1.4")
    met1_over_mcon_end: int = rule(60, "Magic", "met1.5")  # in one direction
    met1_area: int = rule(83000, "Magic", "met1.6")  # in nm2

    # Via 1 and metal 2
    via1: int = rule(150, "KLayout", "via.1a_a")
    via1_space: int = rule(170, "KLayout", "via.2")
    met1_over_via1: int = rule(55, "KLayout", "via.4a")
    met1_over_via1_end: int = rule(85, "KLayout", "via.5a")  # on two adjacent edges
    met2_width: int = rule(140, "KLayout", "m2.1")
    met2_space: int = rule(140, "KLayout", "m2.2")
    met2_over_via1: int = rule(55, "KLayout", "m2.4")
    met2_over_via1_end: int = rule(85, "KLayout", "m2.5")  # on two adjacent edges
    met2_area: int = rule(67600, "KLayout", "m2.6")  # in nm2

    # Via 2 and metal 3
    via2: int = rule(200, "KLayout", "via2.1a_a")
    via2_space: int = rule(200, "KLayout", "via2.2")
    met2_over_via2: int = rule(40, "KLayout", "via2.4")
    met2_over_via2_end: int = rule(85, "KLayout", "via2.5")  # on two adjacent edges
    met3_width: int = rule(300, "KLayout", "m3.1")
    met3_space: int = rule(300, "KLayout", "m3.2")
    met3_over_via2: int = rule(65, "KLayout", "m3.4")
    met3_area: int = rule(240000, "KLayout", "m3.6")  # in nm2

    # Not a deck rule but the Magic technology's NPC note (grow 0.1um)
    npc_over_poly_licon: int = 100

    # Latch-up: every diffusion within this distance of a tap of its well
    tap_distance: int = 15000           # LU.2 and LU.3


RULES = Rules()

# Deck and rule number of each value that a deck gives
SOURCES = {item.name: (item.metadata["deck"], item.metadata["rule"]) for item in fields(Rules) if item.metadata}

# Device models of the kit's primitive library
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MODEL_OF = {"n": NFET, "p": PFET}

def check_size(role: str, kind: str, width: int, length_nm: int) -> None:
    """Check a device's width and length against diff/tap.2 and poly.1a."""
    if kind not in MODEL_OF:
        raise RuleError(f"{role}: device kind {kind!r} is neither 'n' nor 'p'")
    length(f"{role} width", width, RULES.gate_width, "diff/tap.2")
    length(f"{role} length", length_nm, RULES.poly_width, "poly.1a")
