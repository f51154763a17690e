# ----------------------------------------------------------------------
# sky130.py   SKY130 layers, grid and drawing rules
# ----------------------------------------------------------------------
"""Layer numbers and the design rules the generators draw to.

Each kit rule carries the deck it was read from and the tag it has there, so
``tests/test_rules.py`` can find it again in the kit's Magic tech file or
KLayout deck and compare the value.  A project rule carries the deck
"project"; it is the project's own choice and no kit deck holds it.
Lengths are nanometres, areas square nanometres.
"""

from dataclasses import dataclass

GRID = 5
KIT_PREFIX = "sky130_fd_pr__"


# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name:    str
    number:  int
    drawing: int
    label:   int = -1
    lef:     str = ""


LAYERS = {layer.name: layer for layer in (
    Layer("nwell",  64, 20, 5),
    Layer("diff",   65, 20),
    Layer("tap",    65, 44),
    Layer("poly",   66, 20, 5),
    Layer("licon",  66, 44),
    Layer("li1",    67, 20, 5,  "li1"),
    Layer("mcon",   67, 44),
    Layer("met1",   68, 20, 5,  "met1"),
    Layer("via",    68, 44),
    Layer("met2",   69, 20, 5,  "met2"),
    Layer("via2",   69, 44),
    Layer("met3",   70, 20, 5,  "met3"),
    Layer("via3",   70, 44),
    Layer("met4",   71, 20, 5,  "met4"),
    Layer("capm",   89, 44),
    Layer("nsdm",   93, 44),
    Layer("psdm",   94, 20),
    Layer("npc",    95, 20),
    Layer("hvtp",   78, 44),
    Layer("lvtn",  125, 44),
    Layer("pnp",    82, 44),
    Layer("rpm",    86, 20),
    Layer("urpm",   79, 20),
    Layer("polyres", 66, 13),
)}

METALS = ("li1", "met1", "met2", "met3", "met4")


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"unknown layer {name!r}") from None


# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    value: int
    deck:  str
    tag:   str
    about: str


RULES = {
    # diffusion and tap
    "difftap.1":  Rule(150,   "magic",   "diff/tap.1",  "diffusion width"),
    "difftap.2":  Rule(420,   "magic",   "diff/tap.2",  "transistor width"),
    "difftap.3":  Rule(270,   "klayout", "difftap.3",   "diffusion and tap spacing"),
    "difftap.8":  Rule(180,   "magic",   "diff/tap.8",  "n-well enclosure of p+ diffusion"),
    "difftap.9":  Rule(340,   "magic",   "diff/tap.9",  "n+ diffusion to n-well spacing"),
    "difftap.10": Rule(180,   "magic",   "diff/tap.10", "n-well enclosure of n+ tap"),
    "difftap.11": Rule(130,   "magic",   "diff/tap.11", "p+ tap to n-well spacing"),
    "nwell.1":    Rule(840,   "klayout", "nwell.1",     "n-well width"),
    "nwell.2a":   Rule(1270,  "klayout", "nwell.2a",    "n-well spacing"),
    "nsd.1":      Rule(380,   "klayout", "nsdm.1",      "n+ implant spacing"),
    "nsd.2":      Rule(380,   "klayout", "nsdm.2",      "n+ implant width"),
    "psd.5a":     Rule(125,   "magic",   "psd.5a",      "implant extension past a butted junction"),
    # poly
    "poly.1a":    Rule(150,   "klayout", "poly.1a",     "poly width"),
    "poly.2":     Rule(210,   "klayout", "poly.2",      "poly spacing"),
    "poly.4":     Rule(75,    "magic",   "poly.4",      "field poly to diffusion spacing"),
    "poly.7":     Rule(250,   "magic",   "poly.7",      "diffusion extension past a gate"),
    "poly.8":     Rule(130,   "magic",   "poly.8",      "poly extension past a gate"),
    "npc.1":      Rule(270,   "klayout", "npc.1",       "nitride poly cut width"),
    "npc.2":      Rule(270,   "klayout", "npc.2",       "nitride poly cut spacing"),
    # local interconnect contact
    "licon.1":    Rule(170,   "magic",   "licon.1",     "contact size"),
    "licon.2":    Rule(170,   "klayout", "licon.2",     "contact spacing"),
    "licon.4":    Rule(90,    "klayout", "licon.4",     "diffusion contact to nitride poly cut spacing"),
    "licon.5a":   Rule(40,    "magic",   "licon.5a",    "diffusion enclosure of contact"),
    "licon.5c":   Rule(60,    "magic",   "licon.5c",    "diffusion enclosure of contact, one direction"),
    "licon.7":    Rule(120,   "magic",   "licon.7",     "tap enclosure of contact, one direction"),
    "licon.8":    Rule(50,    "magic",   "licon.8",     "poly enclosure of contact"),
    "licon.8a":   Rule(80,    "magic",   "licon.8a",    "poly enclosure of contact, one direction"),
    "licon.11":   Rule(55,    "magic",   "licon.11",    "diffusion contact to gate spacing"),
    "licon.14":   Rule(190,   "magic",   "licon.14",    "poly contact to diffusion spacing"),
    # local interconnect
    "li.1":       Rule(170,   "klayout", "li.1",        "li1 width"),
    "li.3":       Rule(170,   "klayout", "li.3",        "li1 spacing"),
    "li.5":       Rule(80,    "klayout", "li.5",        "li1 enclosure of contact, one direction"),
    "li.6":       Rule(56100, "magic",   "li.6",        "li1 area"),
    # metal contact
    "ct.1":       Rule(170,   "klayout", "ct.1_a",      "mcon size"),
    "ct.2":       Rule(190,   "klayout", "ct.2",        "mcon spacing"),
    # metal 1 and via
    "m1.1":       Rule(140,   "klayout", "m1.1",        "met1 width"),
    "m1.2":       Rule(140,   "klayout", "m1.2",        "met1 spacing"),
    "m1.4":       Rule(30,    "magic",   "met1.4",      "met1 enclosure of mcon"),
    "m1.5":       Rule(60,    "magic",   "met1.5",      "met1 enclosure of mcon, one direction"),
    "m1.6":       Rule(83000, "magic",   "met1.6",      "met1 area"),
    "m1.3ab":     Rule(280,   "klayout", "m1.3ab",      "met1 spacing where either side is wider than 3 um"),
    "via.1a":     Rule(150,   "klayout", "via.1a_a",    "via size"),
    "via.2":      Rule(170,   "klayout", "via.2",       "via spacing"),
    "via.4a":     Rule(55,    "klayout", "via.4a",      "met1 enclosure of via"),
    "via.5a":     Rule(85,    "klayout", "via.5a",      "met1 enclosure of via, one direction"),
    # metal 2 and via2
    "m2.1":       Rule(140,   "klayout", "m2.1",        "met2 width"),
    "m2.2":       Rule(140,   "klayout", "m2.2",        "met2 spacing"),
    "m2.4":       Rule(55,    "klayout", "m2.4",        "met2 enclosure of via"),
    "m2.5":       Rule(85,    "klayout", "m2.5",        "met2 enclosure of via, one direction"),
    "m2.6":       Rule(67600, "magic",   "met2.6",      "met2 area"),
    "via2.1a":    Rule(200,   "klayout", "via2.1a_a",   "via2 size"),
    "via2.2":     Rule(200,   "klayout", "via2.2",      "via2 spacing"),
    "via2.4":     Rule(40,    "klayout", "via2.4",      "met2 enclosure of via2"),
    "via2.5":     Rule(85,    "klayout", "via2.5",      "met3 enclosure of via2, one direction"),
    "m3.1":       Rule(300,   "klayout", "m3.1",        "met3 width"),
    "m3.2":       Rule(300,   "klayout", "m3.2",        "met3 spacing"),
    "m3.4":       Rule(65,    "klayout", "m3.4",        "met3 enclosure of via2"),
    # MIM capacitor, via3 and metal 4
    "capm.1":     Rule(1000,  "klayout", "capm.1",      "capm width"),
    "capm.2a":    Rule(840,   "klayout", "capm.2a",     "capm spacing"),
    "capm.2b":    Rule(1200,  "klayout", "capm.2b",     "spacing of met3 bottom plates"),
    "capm.2b_a":  Rule(1200,  "klayout", "capm.2b_a",   "bottom plate to other met3 spacing"),
    "capm.3":     Rule(140,   "klayout", "capm.3",      "met3 enclosure of capm"),
    "capm.4":     Rule(140,   "klayout", "capm.4",      "capm enclosure of via3"),
    "capm.5":     Rule(140,   "klayout", "capm.5",      "capm to via3 spacing"),
    "capm.8":     Rule(100,   "magic",   "capm.8",      "via2 contact to capm spacing, cut grown by via2.4"),
    "capm.11":    Rule(1340,  "magic",   "capm.11",     "capm to unrelated met3 spacing, as Magic checks it"),
    "capm.11_a":  Rule(500,   "klayout", "capm.11",     "capm to unrelated met3 spacing, as the KLayout deck checks it"),
    "m3.3cd":     Rule(400,   "klayout", "m3.3cd",      "spacing to met3 wider than 3 um"),
    "via3.1":     Rule(200,   "klayout", "via3.1_a",    "via3 size"),
    "via3.2":     Rule(200,   "klayout", "via3.2",      "via3 spacing"),
    "via3.4":     Rule(60,    "klayout", "via3.4",      "met3 enclosure of via3"),
    "via3.5":     Rule(90,    "klayout", "via3.5",      "met3 enclosure of via3, two adjacent edges"),
    "m4.1":       Rule(300,   "klayout", "m4.1",        "met4 width"),
    "m4.2":       Rule(300,   "klayout", "m4.2",        "met4 spacing"),
    "m4.3":       Rule(65,    "klayout", "m4.3",        "met4 enclosure of via3"),
}

# Nitride poly cut around a poly contact, as Magic's GDS output grows it
NPC_ENCLOSURE = 100

# Implant enclosure of diffusion and tap, the butted-junction extension
IMPLANT_ENCLOSURE = RULES["psd.5a"].value

# lvtn round an lvt gate, as Magic grows it on GDS output (lvtn.4b)
LVTN_ENCLOSURE = 180


def rule(name):
    try:
        return RULES[name].value
    except KeyError:
        raise ValueError(f"unknown rule {name!r}") from None


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# Kit models and their terminal order in the kit's subcircuits
MODELS = {
    "nfet_01v8":            ("d", "g", "s", "b"),
    "nfet_01v8_lvt":        ("d", "g", "s", "b"),
    "pfet_01v8":            ("d", "g", "s", "b"),
    "cap_mim_m3_1":         ("c0", "c1"),
    "res_xhigh_po_0p35":    ("r0", "r1", "sub"),
    "res_xhigh_po_0p69":    ("r0", "r1", "sub"),
    "res_xhigh_po_1p41":    ("r0", "r1", "sub"),
    "pnp_05v5_W0p68L0p68":  ("c", "b", "e"),
    "pnp_05v5_W3p40L3p40":  ("c", "b", "e"),
}

# what the SPICE line gives besides the nets: width and length, length only, or nothing
SIZING = {
    "nfet_01v8":            "mos",
    "nfet_01v8_lvt":        "mos",
    "pfet_01v8":            "mos",
    "cap_mim_m3_1":         "wl",
    "res_xhigh_po_0p35":    "l",
    "res_xhigh_po_0p69":    "l",
    "res_xhigh_po_1p41":    "l",
    "pnp_05v5_W0p68L0p68":  "fixed",
    "pnp_05v5_W3p40L3p40":  "fixed",
}


# ----------------------------------------------------------------------
# Precision poly resistors
# ----------------------------------------------------------------------

RULES.update({
    "licon.1b":   Rule(350,   "magic",   "licon.1b",    "poly resistor contact width with its li1 enclosure"),
    "licon.1c":   Rule(2160,  "magic",   "licon.1c",    "poly resistor head past the body, li1 enclosure included"),
    "poly.9":     Rule(480,   "magic",   "poly.9",      "poly resistor spacing to diffusion and tap"),
    "psd.1":      Rule(380,   "klayout", "psdm.1",      "p+ implant spacing"),
})

# Magic's GDS output grows these around an xhigh poly resistor and its heads,
# and spaces the head's contact slots so; the string draws them the same way.
RES_URPM_ENCLOSURE = 200
RES_NPC_ENCLOSURE  = 95
RES_PSDM_ENCLOSURE = 110
RES_SLOT_SPACE     = 520


# ----------------------------------------------------------------------
# Project rules
# ----------------------------------------------------------------------

# Rules of the project's own ring check; no kit deck holds them.
RULES.update({
    "ring.1":     Rule(1000,  "project", "ring.1",      "ring contact pitch, centre to centre, licon and mcon"),
})
