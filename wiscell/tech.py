"""SKY130 layers, rules and devices

Layer numbers are those of the sky130A GDS layer map. Every rule value is in nm
and names its rule as the SKY130 Periphery Rules (SkyWater SKY130 PDK
documentation, Design Rules, Periphery Rules) number it; the kit's Magic
technology (DRC section) and KLayout deck print the same numbers.
"""

from dataclasses import dataclass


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
    # Diffusion and tap
    diff_width: int = 150            # difftap.1
    diff_space: int = 270            # difftap.3
    nwell_over_pdiff: int = 180      # difftap.8
    ndiff_to_nwell: int = 340        # difftap.9
    nwell_over_ntap: int = 180       # difftap.10
    ptap_to_nwell: int = 130         # difftap.11
    tap_area: int = 70110            # nsd.10b and psd.10b, in nm2

    # Well
    nwell_width: int = 840           # nwell.1
    nwell_space: int = 1270          # nwell.2a

    # Poly
    poly_width: int = 150            # poly.1a
    poly_space: int = 210            # poly.2
    poly_to_diff: int = 75           # poly.4
    diff_past_gate: int = 250        # poly.7
    poly_endcap: int = 130           # poly.8

    # Local interconnect contact
    licon: int = 170                 # licon.1
    licon_space: int = 170           # licon.2
    diff_over_licon: int = 40        # licon.5a
    diff_over_licon_end: int = 60    # licon.5c, in one direction
    tap_over_licon_end: int = 120    # licon.7, in one direction
    poly_over_licon: int = 50        # licon.8
    poly_over_licon_end: int = 80    # licon.8a, in one direction
    licon_to_gate: int = 55          # licon.11
    poly_licon_to_diff: int = 190    # licon.14
    poly_licon_to_pdiff: int = 235   # licon.9 with psd.5a
    npc_over_poly_licon: int = 100   # licon.15
    npc_to_diff_licon: int = 90      # licon.13
    npc_width: int = 270             # npc.1
    npc_space: int = 270             # npc.2

    # Implants
    implant_width: int = 380         # nsd.1 and psd.1
    implant_space: int = 380         # nsd.2 and psd.2
    implant_over_diff: int = 125     # nsd.5a and psd.5a

    # Local interconnect
    li_width: int = 170              # li.1
    li_space: int = 170              # li.3
    li_over_licon_end: int = 80      # li.5, in one direction
    li_area: int = 56100             # li.6, in nm2

    # Metal 1 and its contact
    mcon: int = 170                  # ct.1
    mcon_space: int = 190            # ct.2
    met1_width: int = 140            # m1.1
    met1_space: int = 140            # m1.2
    met1_over_mcon: int = 30         # m1.4
    met1_over_mcon_end: int = 60     # m1.5, in one direction
    met1_area: int = 83000           # m1.6, in nm2

    # Via 1 and metal 2
    via1: int = 150                  # via.1a
    via1_space: int = 170            # via.2
    met1_over_via1: int = 55         # via.4a
    met1_over_via1_end: int = 85     # via.5a, in one direction
    met2_width: int = 140            # m2.1
    met2_space: int = 140            # m2.2
    met2_over_via1: int = 55         # m2.4
    met2_over_via1_end: int = 85     # m2.5, in one direction
    met2_area: int = 67600           # m2.6, in nm2

    # Latch-up: every diffusion within this distance of a tap of its well
    tap_distance: int = 15000        # LU.2 and LU.3


RULES = Rules()

# Device models of the kit's primitive library
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MODEL_OF = {"n": NFET, "p": PFET}

# Smallest sizes the kit's 1.8 V model bins cover
MIN_WIDTH = {"n": 360, "p": 420}
MIN_LENGTH = {"n": 150, "p": 150}
