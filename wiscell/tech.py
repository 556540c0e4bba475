"""SKY130 layers, rules and devices"""

from dataclasses import dataclass

from wiscell.units import length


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
BOUNDARY = Layer("prBoundary", 235, 4)

# Label and pin layers of each routing layer
LABEL_OF = {LI: LI_LABEL, MET1: MET1_LABEL, MET2: MET2_LABEL}
PIN_OF = {LI: LI_PIN, MET1: MET1_PIN, MET2: MET2_PIN}

# Routing layers as LEF names them
LEF_NAME = {LI: "li1", MET1: "met1", MET2: "met2"}


@dataclass(frozen=True)
class Rules:
    """Design rules in nm, each under the number that the kit's DRC decks print for it."""

    # Diffusion and tap
    diff_width: int = 150               # diff/tap.1
    diff_space: int = 270               # diff/tap.3
    nwell_over_pdiff: int = 180         # diff/tap.8
    ndiff_to_nwell: int = 340           # diff/tap.9
    nwell_over_ntap: int = 180          # diff/tap.10
    ptap_to_nwell: int = 130            # diff/tap.11
    tap_area: int = 70110               # nsd.10b, in nm2

    # Well
    nwell_width: int = 840              # nwell.1
    nwell_space: int = 1270             # nwell.2a

    # Poly
    poly_width: int = 150               # poly.1a
    poly_space: int = 210               # poly.2
    poly_to_diff: int = 75              # poly.4
    diff_past_gate: int = 250           # poly.7
    poly_endcap: int = 130              # poly.8

    # Local interconnect contact
    licon: int = 170                    # licon.1
    licon_space: int = 170              # licon.2
    diff_over_licon: int = 40           # licon.5a
    diff_over_licon_end: int = 60       # licon.5c, in one direction
    tap_over_licon_end: int = 120       # licon.7, in one direction
    poly_over_licon: int = 50           # licon.8
    poly_over_licon_end: int = 80       # licon.8a, in one direction
    licon_to_gate: int = 55             # licon.11
    poly_licon_to_diff: int = 190       # licon.14
    poly_licon_to_pdiff: int = 235      # licon.9 + psdm.5a
    npc_to_diff_licon: int = 90         # licon.4
    npc_width: int = 270                # npc.1
    npc_space: int = 270                # npc.2

    # Implants
    implant_space: int = 380            # nsdm.1
    implant_width: int = 380            # nsdm.2
    implant_over_diff: int = 125        # psd.5a, enclosure of diffusion by nsdm or psdm

    # Local interconnect
    li_width: int = 170                 # li.1
    li_space: int = 170                 # li.3
    li_over_licon_end: int = 80         # li.5, in one direction
    li_area: int = 56100                # li.6, in nm2

    # Metal 1 and its contact
    mcon: int = 170                     # mcon.1
    mcon_space: int = 190               # mcon.2
    met1_width: int = 140               # met1.1
    met1_space: int = 140               # met1.2
    met1_over_mcon: int = 30            # met1.4
    met1_over_mcon_end: int = 60        # met1.5, in one direction
    met1_area: int = 83000              # met1.6, in nm2

    # Via 1 and metal 2
    via1: int = 150                     # via.1a_a
    via1_space: int = 170               # via.2
    met1_over_via1: int = 55            # via.4a
    met1_over_via1_end: int = 85        # via.5a, on two adjacent edges
    met2_width: int = 140               # m2.1
    met2_space: int = 140               # m2.2
    met2_over_via1: int = 55            # m2.4
    met2_over_via1_end: int = 85        # m2.5, on two adjacent edges
    met2_area: int = 67600              # m2.6, in nm2

    # Not a deck rule but the Magic technology's NPC note (grow 0.1um)
    npc_over_poly_licon: int = 100

    # Latch-up: every diffusion within this distance of a tap of its well
    tap_distance: int = 15000           # LU.2 and LU.3


# Deck and rule number of each value. "Magic" is the DRC section of the sky130A
# Magic technology and "KLayout" the sky130A KLayout DRC deck; the tests compare
# every value with its deck.
SOURCES = {
    "diff_width": ("Magic", "diff/tap.1"),
    "diff_space": ("Magic", "diff/tap.3"),
    "nwell_over_pdiff": ("Magic", "diff/tap.8"),
    "ndiff_to_nwell": ("Magic", "diff/tap.9"),
    "nwell_over_ntap": ("Magic", "diff/tap.10"),
    "ptap_to_nwell": ("Magic", "diff/tap.11"),
    "tap_area": ("Magic", "nsd.10b"),
    "nwell_width": ("Magic", "nwell.1"),
    "nwell_space": ("Magic", "nwell.2a"),
    "poly_width": ("Magic", "poly.1a"),
    "poly_space": ("Magic", "poly.2"),
    "poly_to_diff": ("Magic", "poly.4"),
    "diff_past_gate": ("Magic", "poly.7"),
    "poly_endcap": ("Magic", "poly.8"),
    "licon": ("Magic", "licon.1"),
    "licon_space": ("Magic", "licon.2"),
    "diff_over_licon": ("Magic", "licon.5a"),
    "diff_over_licon_end": ("Magic", "licon.5c"),
    "tap_over_licon_end": ("Magic", "licon.7"),
    "poly_over_licon": ("Magic", "licon.8"),
    "poly_over_licon_end": ("Magic", "licon.8a"),
    "licon_to_gate": ("Magic", "licon.11"),
    "poly_licon_to_diff": ("Magic", "licon.14"),
    "poly_licon_to_pdiff": ("Magic", "licon.9 + psdm.5a"),
    "npc_to_diff_licon": ("KLayout", "licon.4"),
    "npc_width": ("KLayout", "npc.1"),
    "npc_space": ("KLayout", "npc.2"),
    "implant_space": ("KLayout", "nsdm.1"),
    "implant_width": ("KLayout", "nsdm.2"),
    "implant_over_diff": ("Magic", "psd.5a"),
    "li_width": ("Magic", "li.1"),
    "li_space": ("Magic", "li.3"),
    "li_over_licon_end": ("Magic", "li.5"),
    "li_area": ("Magic", "li.6"),
    "mcon": ("Magic", "mcon.1"),
    "mcon_space": ("Magic", "mcon.2"),
    "met1_width": ("Magic", "met1.1"),
    "met1_space": ("Magic", "met1.2"),
    "met1_over_mcon": ("Magic", "met1.4"),
    "met1_over_mcon_end": ("Magic", "met1.5"),
    "met1_area": ("Magic", "met1.6"),
    "via1": ("KLayout", "via.1a_a"),
    "via1_space": ("KLayout", "via.2"),
    "met1_over_via1": ("KLayout", "via.4a"),
    "met1_over_via1_end": ("KLayout", "via.5a"),
    "met2_width": ("KLayout", "m2.1"),
    "met2_space": ("KLayout", "m2.2"),
    "met2_over_via1": ("KLayout", "m2.4"),
    "met2_over_via1_end": ("KLayout", "m2.5"),
    "met2_area": ("KLayout", "m2.6"),
}

RULES = Rules()

# Device models of the kit's primitive library
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MODEL_OF = {"n": NFET, "p": PFET}

# Smallest sizes the kit's 1.8 V model bins cover
MIN_WIDTH = {"n": 360, "p": 420}
MIN_LENGTH = {"n": 150, "p": 150}


def check_size(role: str, kind: str, width: int, length_nm: int) -> None:
    """Check a device's width and length against the model bins and poly.1a."""
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    length(f"{role} width", width, MIN_WIDTH[kind], f"smallest binned {model} width")
    length(f"{role} length", length_nm, MIN_LENGTH[kind], "poly.1a")
