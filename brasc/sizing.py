# ----------------------------------------------------------------------
# sizing.py   Settling-driven sizing of the first integrator
# ----------------------------------------------------------------------
"""Every integrator cell takes its sizes from this module.

The flow follows section 6.4.2 of the reference thesis, with the two-pole
settling form of its equations 5.25 to 5.28 in place of the single pole,
and the common-mode edges of design review DR18.  Device figures come from
the gm/ID and switch tables in benches/tables, read through brasc.tables.
"""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass, field

import numpy as np

from brasc import tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "sizing.rst"


class SizingError(Exception):
    """A step whose inputs are unusable or whose result misses its limit."""


# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

CS   = 30e-15                 # sampling capacitor per half
CINT = 150e-15                # integrating capacitor per half
CS2  = 30e-15                 # next stage's sampling capacitor

PERIOD      = 10e-9
PHI2_HIGH   = 4.8e-9          # 5 ns slot less the 0.2 ns non-overlap gap
PHI2D_DELAY = 0.2e-9
TURN_ON     = 0.2e-9          # switch turn-on, taken from the clock edge
WINDOW      = PHI2_HIGH - PHI2D_DELAY - TURN_ON

TAU_LIMIT    = PERIOD / 10    # equation 6.12
SWITCH_LIMIT = TAU_LIMIT / 4  # series switch resistance times Cs

STEPS      = (0.3, 0.9)       # differential steps: the bench's and the largest legal one
SWING      = 0.15             # output swing per side, for 0.3 V differential
VREFP      = 0.60
VREFN      = 0.10
INPUT_CM   = 0.35
INPUT_HIGH = INPUT_CM + 0.2   # 0.4 V differential about 0.35 V

SLEW_MARGIN      = 1.4        # section 6.4.2, step 4
SETTLING_LIMIT   = 4.0        # %, the settling_error row
GAIN_ROW         = 46.0       # dB, the dc_gain row
GAIN_TARGET      = 52.0       # dB at the swing ends, 6 dB over the row
RESET_START      = 0.3        # differential volts on Cint when rst rises
RESET_RESIDUE    = 1e-3
CMFB_SHARE_LIMIT = CS / 3     # CMFB capacitance on each output

# Measured, not sized: the reset bench's power-up start on the extracted
# block, with rst held longer (integrator datasheet, section 9).
POWERUP_NEEDED = {"tt": 41, "ss": 44, "ff": 45, "ss -40 C": 51}   # periods
POWERUP_RESET  = 64                                              # periods

# Loads that no cell of this issue draws yet, kept apart so the report can
# name them.  The comparator is outside the block; the wiring between the
# cells of integrator1 is an allowance until that layout exists.
COMPARATOR_INPUT = 5e-15
WIRING           = 3e-15      # on vcmfb

# Wiring of integrator1 beyond the capbank plates, the larger half, from
# 'signoff extract signoff/integrator.toml integrator1 ota capbank': each
# net's extracted capacitance in the block less the same net's in the
# capbank.  It holds the OTA's own wiring, which the tables leave out, and
# the block's routing.
ROUTING_SUM   = 30.2e-15      # summing node: 5.4 in the ota, 24.8 of routing
ROUTING_CSOUT = 10.4e-15      # Cs top plate
ROUTING_OUT   = 54.7e-15      # output: 18.5 in the ota, 36.2 of routing and cmfb_sc


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    margin:  float            # least edge margin, volts
    crossing: bool = False


CORNERS = (
    Corner("tt",      "tt", 1.80,  27, 0.10),
    Corner("ss",      "ss", 1.62,  85, 0.10),
    Corner("ff",      "ff", 1.98, -40, 0.10),
    Corner("ss_cold", "ss", 1.62, -40, 0.05, crossing=True),
    Corner("ff_hot",  "ff", 1.62,  85, 0.05, crossing=True),
)
SIGNED = tuple(corner for corner in CORNERS if not corner.crossing)
SWITCH_CORNER = "ss_cold"


# ----------------------------------------------------------------------
# Loop and settling
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """The phase 2 half circuit: Cs through the series switches onto the
    summing node, Cint from there to the output, the OTA as gm into the load."""
    rs:   float               # series switch resistance
    cs:   float
    cp:   float               # summing node to ground, OTA input included
    cint: float
    cl:   float               # output to ground
    gm:   float

    @property
    def beta(self):
        return feedback_factor(self.cs, self.cp, self.cint)


def feedback_factor(cs, cp, cint):
    return cint / (cint + cs + cp)


def loop_tau(loop):
    """Equation 6.10 with the summing node's capacitance kept in beta.

    With cp = 0, (1 - beta) Cint / beta is Cs and this is the reference's form.
    """
    beta = loop.beta
    return loop.rs * loop.cs + ((1 - beta) * loop.cint + loop.cl) / (beta * loop.gm)


def gm_for_tau(rs, cs, cp, cint, cl, tau=TAU_LIMIT):
    """Equation 6.12: the least gm that keeps loop_tau at ``tau``."""
    room = tau - rs * cs
    if room <= 0:
        raise SizingError(f"the switches alone give {rs * cs * 1e9:.3f} ns, past tau {tau * 1e9:.3f} ns")
    beta = feedback_factor(cs, cp, cint)
    return ((1 - beta) * cint + cl) / (beta * room)


def two_pole(loop):
    """Coefficients of equations 5.25 to 5.28 for the closed loop.

    The output follows (1 - s tz) / (1 + b s + a s^2) of its final value.
    b is loop_tau; a and tz come from the same node equations, tz being the
    right-half-plane zero of the path through Cint.
    """
    d = loop.cp * loop.cint + loop.cp * loop.cl + loop.cint * loop.cl
    a = loop.rs * loop.cs * d / (loop.gm * loop.cint)
    return a, loop_tau(loop), loop.cint / loop.gm


def linear_error(loop, t):
    """Settling error left at time t of the linear two-pole response, as a fraction."""
    a, b, tz = two_pole(loop)
    if a <= 0:
        return math.exp(-t / b) * (1 + tz / b)
    roots = np.roots([a, b, 1.0]).astype(complex)
    taus = -1 / roots
    if abs(taus[0] - taus[1]) < 1e-6 * abs(taus[0]):
        taus = taus * np.array([1 + 1e-6, 1 - 1e-6])
    one, other = taus

    # residues of (1 - s tz) / ((1 + s one)(1 + s other) s)
    first = -(one + tz) / (one - other)
    second = -(other + tz) / (other - one)
    return float(abs(first * np.exp(-t / one) + second * np.exp(-t / other)))


def settle(loop, step, current, t=WINDOW, points=1000):
    """Settling error of one half after a differential input step, in %.

    The OTA output current of the half is gm times the summing node voltage,
    held within plus or minus half the tail current, which is what slews.
    The half circuit is integrated with fourth-order Runge-Kutta; the final
    value is -Cs/Cint of the half step.  Every field of ``loop`` and
    ``current`` may be an array, so that many candidates run at once.
    """
    rs, cs, cp, cint, cl, gm = (np.asarray(value, dtype=float) for value in
                                (loop.rs, loop.cs, loop.cp, loop.cint, loop.cl, loop.gm))
    limit = np.asarray(current, dtype=float) / 2
    half_step = step / 2
    determinant = cint * cint - (cp + cint) * (cint + cl)

    def slope(charge, x, y):
        current_in = (half_step - charge - x) / rs
        sink = limit * np.tanh(gm * x / limit)
        dx = (-(cint + cl) * current_in + cint * sink) / determinant
        dy = ((cp + cint) * sink - cint * current_in) / determinant
        return current_in / cs, dx, dy

    dt = t / points
    shape = np.broadcast(rs, cs, cp, cint, cl, gm, limit).shape
    charge, x, y = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    for _ in range(points):
        k1 = slope(charge, x, y)
        k2 = slope(*(v + dt / 2 * k for v, k in zip((charge, x, y), k1)))
        k3 = slope(*(v + dt / 2 * k for v, k in zip((charge, x, y), k2)))
        k4 = slope(*(v + dt * k for v, k in zip((charge, x, y), k3)))
        charge, x, y = (v + dt / 6 * (a + 2 * b + 2 * c + d)
                        for v, a, b, c, d in zip((charge, x, y), k1, k2, k3, k4))
    final = -cs / cint * half_step
    error = 100 * np.abs(y - final) / np.abs(final)
    return float(error) if error.ndim == 0 else error


def slew_current(step, beta, cs, cl, cint=None, window=WINDOW):
    """Equation 6.2: the least tail current for the output to cover step/beta in the window.

    The reference's load beta Cs + Cload is (1 - beta) Cint + Cload once the
    summing node has capacitance of its own; both agree when it has none.
    """
    load = cl + ((1 - beta) * cint if cint is not None else beta * cs)
    return (step / beta) / window * load


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Choice:
    """A device's length, the table column it is read at and its density at tt."""
    role:  str
    model: str
    l_um:  float
    vds:   float
    vsb:   float
    gm_id: float              # 1/V at tt; the pair's is the ceiling of its search


# The cascodes run at a lower density than the pair, so that their gate
# voltage leaves the pair's source-drain voltage its margin (DR18).  The
# NMOS cascode and load densities are lower than the table's 0.05 V load
# margin alone would ask: in schematic trials of the whole OTA with its
# bias at gm/ID 16 and 14, the NMOS cascode left saturation at the low
# swing end at ss and the end gain fell to 45.6 dB.
CHOICES = {
    "tail":     Choice("tail",     "pfet_01v8", 1.0,  0.25, 0.0, 10.0),
    "pair":     Choice("pair",     "pfet_01v8", 0.35, 0.25, 0.0, 12.0),
    "pcascode": Choice("pcascode", "pfet_01v8", 0.25, 0.5,  0.0, 14.0),
    "ncascode": Choice("ncascode", "nfet_01v8", 0.25, 0.5,  0.3, 19.0),
    "load":     Choice("load",     "nfet_01v8", 1.0,  0.25, 0.0, 16.0),
}
PAIR_GM_ID = tuple(float(value) for value in range(8, round(CHOICES["pair"].gm_id) + 1))
TAIL_CURRENTS = tuple(round(value * 1e-6, 9) for value in range(10, 121))
FAULT_CASCODE_L = 0.15
END_VDS = 0.25                # cascode voltage at a swing end, from the table


@dataclass(frozen=True)
class Point:
    """A device of width w carrying current at one corner; totals, not per um."""
    w_um:    float
    current: float
    vgs:     float
    vdsat:   float
    gm:      float
    gds:     float
    gmb:     float
    cgg:     float
    cgd:     float


def _curve(choice, corner, folder, l_um=None, vds=None):
    try:
        return tables.gmid(choice.model, corner, folder).curve(l_um or choice.l_um, vds or choice.vds, choice.vsb)
    except tables.TableError as error:
        raise SizingError(f"{choice.role}: {error}") from None


def width_for(choice, current, gm_id, folder):
    """W in um that puts ``current`` at the density of ``gm_id`` at tt."""
    try:
        row = _curve(choice, "tt", folder).at("gm_id", gm_id)
    except tables.TableError as error:
        raise SizingError(f"{choice.role}: gm/ID {gm_id} at tt: {error}") from None
    return current / row["id"]


def point(choice, w_um, current, corner, folder, l_um=None, vds=None):
    """The device of width ``w_um`` at ``current`` in one corner, read from the table."""
    try:
        row = _curve(choice, corner, folder, l_um, vds).at("id", current / w_um)
    except tables.TableError as error:
        raise SizingError(f"{choice.role} at {corner}: {error}") from None
    return Point(w_um, current, row["vgs"], row["vdsat"], row["gm"] * w_um, row["gds"] * w_um,
                 row["gmb"] * w_um, row["cgg"] * w_um, row["cgd"] * w_um)


# ----------------------------------------------------------------------
# Common modes
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Edges:
    """DR18's two edges and the output limits of one corner, in volts."""
    tail:        float        # VDD - VCMI - |Vgs,pair| - Vdsat,tail
    pair:        float        # Vsd,pair - Vdsat,pair
    output_high: float        # highest output with the PMOS cascode saturated
    output_low:  float        # lowest output with the NMOS cascode saturated


def edges(corner, vcmi, cascode_gate, points, load_margin):
    tail, pair, pcascode, ncascode, load = (points[role] for role in
                                            ("tail", "pair", "pcascode", "ncascode", "load"))
    pair_source = vcmi + pair.vgs
    pair_drain = cascode_gate + pcascode.vgs
    return Edges(
        tail=corner.vdd - pair_source - tail.vdsat,
        pair=pair_source - pair_drain - pair.vdsat,
        output_high=pair_drain - pcascode.vdsat,
        output_low=load.vdsat + load_margin + ncascode.vdsat,
    )


def check_edges(corner, found):
    """Fails when either DR18 edge leaves less than the corner's margin."""
    for name in ("tail", "pair"):
        margin = getattr(found, name)
        if margin < corner.margin:
            raise SizingError(f"{corner.name}: the {name} edge leaves {margin * 1000:.0f} mV, "
                              f"under {corner.margin * 1000:.0f} mV")


def place_vcmi(windows):
    """VCMI in the middle of the window that every corner leaves, on a 5 mV grid.

    windows: {corner name: (lowest, highest)} with each corner's margins applied.
    """
    low_name = max(windows, key=lambda name: windows[name][0])
    high_name = min(windows, key=lambda name: windows[name][1])
    low, high = windows[low_name][0], windows[high_name][1]
    if low > high:
        raise SizingError(f"no VCMI holds both edges: {low_name} needs at least {low:.3f} V "
                          f"and {high_name} allows at most {high:.3f} V")
    middle = round((low + high) / 2 / 0.005) * 0.005
    inside = [value for value in (middle, math.ceil(low / 0.005) * 0.005) if low <= value <= high]
    if not inside:
        raise SizingError(f"the VCMI window from {low:.4f} V ({low_name}) to {high:.4f} V ({high_name}) "
                          f"holds no point of the 5 mV grid")
    return inside[0]


def place_vcmo(limits, swing=SWING):
    """VCMO for the widest symmetric swing over every corner; returns (VCMO, least room)."""
    low = max(found.output_low for found in limits.values())
    high = min(found.output_high for found in limits.values())
    vcmo = round((low + high) / 2 / 0.005) * 0.005
    return vcmo, min(high - vcmo, vcmo - low) - swing


# ----------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Switch:
    role:    str
    node:    str              # what sets its node voltage
    volts:   float
    model:   str
    width:   float            # um
    fingers: int
    reason:  str = ""


FINGER_MAX = 2.0              # um per finger
GRID = 0.01                   # um of width per finger


def _unit_ron(model, volts, corner=SWITCH_CORNER, folder=None):
    try:
        return tables.switch(model, corner, folder or tables.FOLDER).ron(volts, 1.0)
    except tables.TableError as error:
        raise SizingError(f"{model} switch at {volts:.3f} V, {corner}: {error}") from None


def shape(width):
    """Fingers of at most FINGER_MAX each, on the grid, rounded up; returns (width, fingers).

    The width goes to whole nanometres first, so that a float a hair past a
    grid line neither adds a finger nor widens one.
    """
    grid = round(GRID * 1000)
    total = math.ceil(round(width * 1000, 3) / grid) * grid
    fingers = max(1, math.ceil(total / round(FINGER_MAX * 1000)))
    finger = max(math.ceil(total / fingers / grid) * grid, 420)
    return round(finger * fingers / 1000, 4), fingers


def split_path(units, budget=None):
    """Widths of switches in series whose resistances sum to the budget, least total width.

    units: resistance of each at 1 um.  The least total width puts each
    width in proportion to the square root of its unit resistance.
    """
    budget = budget or SWITCH_LIMIT / CS
    roots = [math.sqrt(unit) for unit in units]
    return [root * sum(roots) / budget for root in roots]


# ----------------------------------------------------------------------
# Capacitor bank and CMFB loads
# ----------------------------------------------------------------------

# Plate-to-vss capacitance of capbank, the larger half, from its extraction
# by 'signoff extract signoff/integrator.toml capbank'; the committed copy in
# tests/cases/capbank_extracted.spice holds these in tests/test_sizing_capbank.py.
CAPBANK_SUM   = 33.6e-15      # Cint top plate, on the summing node
CAPBANK_OUT   = 36.3e-15      # Cint bottom plate, on the output
CAPBANK_CSOUT = 7.5e-15       # Cs top plate, on the summing node in phase 2

# Cc and Cm of the SC CMFB: in phase 2 each output sees both, so together
# they take the whole third of Cs, equally shared so that each cycle halves
# the common-mode error held on Cc.
CC = CMFB_SHARE_LIMIT / 2
CM = CMFB_SHARE_LIMIT / 2


# ----------------------------------------------------------------------
# Switch plan
# ----------------------------------------------------------------------

# each role and the node that sets its voltage
ROLES = {
    "input":     "vin",
    "sample":    "vcmi",
    "refp":      "vrefp",
    "dac":       "vrefp",
    "transfer":  "vcmi",
    "refn":      "vrefn",
    "reset_in":  "vcmi",
    "reset_out": "vcmo",
    "cmfb_vcmo": "vcmo",
    "cmfb_bias": "vbref",
    "cmfb_out":  "vout",
    "cmfb_ctrl": "vbref",
}
PATHS = (("input", "sample"), ("refp", "dac", "transfer"), ("cmfb_vcmo", "cmfb_bias"), ("cmfb_out", "cmfb_ctrl"))

# The reference path in phase 2: the DAC switch that dp or dn closes, the
# input-side switch on phi2d, and the transfer switch.
REFERENCE_PATH = ("refp", "dac", "transfer")

# The switches that carry the integrating charge in phase 2 take half the
# budget: on the extracted block their resistance times Cs was a fifth of
# the loop's time constant at ss.
REFERENCE_SHARE = 0.5


def path_limit(path):
    """The RC budget of a series path: half for the reference path, the whole for the others."""
    return SWITCH_LIMIT * (REFERENCE_SHARE if path == REFERENCE_PATH else 1.0)


# The CMFB switches carry Cm alone and are sized against it.  Their channel
# charge lands on Cm and on vcmfb, so they are kept no wider than that.
CMFB_PATHS = (("cmfb_vcmo", "cmfb_bias"), ("cmfb_out", "cmfb_ctrl"))

# nfet_01v8 gives way to nfet_01v8_lvt only where it would need this much more width
LVT_RATIO   = 3.0

# share of the 1 um switch unit's off capacitance that a drain in a finger row carries
DRAIN_SHARE = 0.5


def node_volts(node, vcmi, vcmo, vbref):
    return {"vin": INPUT_HIGH, "vcmi": vcmi, "vrefp": VREFP, "vrefn": VREFN,
            "vcmo": vcmo, "vbref": vbref, "vout": vcmo + SWING}[node]


def size_switches(vcmi, vcmo, vbref, folder):
    """Every switch's model and width at ss -40 C and 1.62 V."""
    volts = {role: node_volts(node, vcmi, vcmo, vbref) for role, node in ROLES.items()}
    units = {role: _unit_ron("nfet_01v8", volts[role], folder=folder) for role in ROLES}
    models = {role: "nfet_01v8" for role in ROLES}
    reasons = {}
    for role in ROLES:
        lvt = _unit_ron("nfet_01v8_lvt", volts[role], folder=folder)
        if units[role] > LVT_RATIO * lvt:
            reasons[role] = (f"nfet_01v8 has {units[role] / 1000:.1f} kohm um at {volts[role]:.3f} V, "
                             f"{units[role] / lvt:.1f} times nfet_01v8_lvt")
            units[role], models[role] = lvt, "nfet_01v8_lvt"

    widths = {}
    for path in PATHS:
        budget = path_limit(path) / (CM if path in CMFB_PATHS else CS)
        for role, width in zip(path, split_path([units[role] for role in path], budget)):
            widths[role] = width

    # refn shares the dac and transfer switches; the reset switches take the whole budget alone
    budget = path_limit(REFERENCE_PATH) / CS
    widths["refn"] = units["refn"] / (budget - sum(units[role] / widths[role] for role in ("dac", "transfer")))
    budget = SWITCH_LIMIT / CS
    for role in ("reset_in", "reset_out"):
        widths[role] = units[role] / budget

    switches = {}
    for role in ROLES:
        width, fingers = shape(widths[role])
        switches[role] = Switch(role, ROLES[role], volts[role], models[role], width, fingers,
                                reasons.get(role, ""))
    return switches


def _switch_sum(switches, roles, corner, folder, figure):
    """Sum over the named switches of one switch-table figure, "ron" or "coff"."""
    total = 0.0
    for role in roles:
        switch = switches[role]
        try:
            table = tables.switch(switch.model, corner, folder)
            total += getattr(table, figure)(switch.volts, switch.width)
        except tables.TableError as error:
            raise SizingError(f"switch {role} at {corner}: {error}") from None
    return total


def path_resistance(switches, path, corner, folder):
    """Resistance of switches in series."""
    return _switch_sum(switches, path, corner, folder, "ron")


def switch_load(switches, roles, corner, folder):
    """Capacitance that the named switches put on a node, off."""
    return _switch_sum(switches, roles, corner, folder, "coff")


# ----------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ota:
    current:  float           # tail
    widths:   dict            # role: um
    points:   dict            # corner: {role: Point}


def build_ota(current, pair_gm_id, folder, widths=None, lengths=None):
    """Widths at tt from each device's gm/ID, then every corner's operating points."""
    currents = {"tail": current, "pair": current / 2, "pcascode": current / 2,
                "ncascode": current / 2, "load": current / 2}
    if widths is None:
        widths = {}
        for role, choice in CHOICES.items():
            gm_id = pair_gm_id if role == "pair" else choice.gm_id
            widths[role] = width_for(choice, currents[role], gm_id, folder)
    lengths = lengths or {}
    points = {corner.name: {role: point(CHOICES[role], widths[role], currents[role], corner.name, folder,
                                        l_um=lengths.get(role))
                            for role in CHOICES}
              for corner in CORNERS}
    return Ota(current, widths, points)


def fixed_loads(switches, corner, folder):
    """Summing node and output capacitance of one half in phase 2 that no OTA device brings."""
    summing = (CAPBANK_SUM + CAPBANK_CSOUT + ROUTING_SUM + ROUTING_CSOUT
               + switch_load(switches, ("transfer", "transfer", "sample", "reset_in"), corner, folder))
    output = (CS2 + COMPARATOR_INPUT + ROUTING_OUT + CAPBANK_OUT + CC + CM
              + switch_load(switches, ("reset_out", "cmfb_out"), corner, folder))
    return summing, output


def drains(ota_points, widths, corner, folder):
    """The cascode drains on one output."""
    junction = drain_junction(corner, folder)
    return sum(ota_points[role].cgd + junction * widths[role] for role in ("pcascode", "ncascode"))


def loads(ota, switches, corner, folder):
    """Summing node and output capacitance of one half in phase 2."""
    summing, output = fixed_loads(switches, corner, folder)
    points = ota.points[corner]
    return summing + points["pair"].cgg, output + drains(points, ota.widths, corner, folder)


def drain_junction(corner, folder):
    """Drain capacitance per um of a finger row, from the 1 um switch unit.

    The unit owns its whole drain region; in a row each drain region serves
    two fingers, so half the unit's off capacitance per um stands for it.
    """
    try:
        return DRAIN_SHARE * tables.switch("nfet_01v8", corner, folder).coff(0.5, 1.0)
    except tables.TableError as error:
        raise SizingError(f"drain junction estimate at {corner}: {error}") from None


def loop_at(ota, switches, corner, folder):
    summing, output = loads(ota, switches, corner, folder)
    rs = path_resistance(switches, REFERENCE_PATH, corner, folder)
    return Loop(rs=rs, cs=CS, cp=summing, cint=CINT, cl=output, gm=ota.points[corner]["pair"].gm)


def gain_db(points):
    """Telescopic gain from the table's gm and gds: gm1 over the cascoded conductances."""
    pair, pcascode, ncascode, load = (points[role] for role in ("pair", "pcascode", "ncascode", "load"))
    up = pcascode.gds * pair.gds / (pcascode.gm + pcascode.gds)
    down = ncascode.gds * load.gds / (ncascode.gm + ncascode.gmb + ncascode.gds)
    return 20 * math.log10(pair.gm / (up + down))


def check_gain(corner, end_db):
    """Fails a corner whose gain at a swing end is under the row; crossings are held to it too."""
    if end_db < GAIN_ROW:
        raise SizingError(f"{corner.name}: the gain at a swing end is {end_db:.2f} dB, under the {GAIN_ROW:g} dB row")


def end_points(ota, corner, folder, lengths=None):
    """The points at a swing end, where each cascode keeps only 0.25 V across it."""
    lengths = lengths or {}
    points = dict(ota.points[corner])
    for role in ("pcascode", "ncascode"):
        found = points[role]
        points[role] = point(CHOICES[role], found.w_um, found.current, corner, folder,
                             l_um=lengths.get(role), vds=END_VDS)
    return points


def scaled(ota, factor):
    """The same OTA at ``factor`` times the current: densities, and so voltages, stay."""
    def grow(found):
        return Point(found.w_um * factor, found.current * factor, found.vgs, found.vdsat,
                     found.gm * factor, found.gds * factor, found.gmb * factor,
                     found.cgg * factor, found.cgd * factor)
    return Ota(ota.current * factor, {role: width * factor for role, width in ota.widths.items()},
               {corner: {role: grow(found) for role, found in points.items()}
                for corner, points in ota.points.items()})


# ----------------------------------------------------------------------
# Current
# ----------------------------------------------------------------------

REFERENCE_CURRENT = 10e-6     # the search scales one OTA drawn at this tail current

# Each bias branch is one pfet finger of the tail's size, so the tail and
# the loads are whole numbers of that finger and of the vbref replica.
BRANCH = 2.5e-6

# Bias generator branches besides the tail; IBIAS comes from the column
# bias line and counts in the block's current as the plan asks.
BIAS = {"ibias": 10e-6, "tail_reference": BRANCH, "ncascode_bias": BRANCH, "vbref_replica": BRANCH}

CASCODE_GATE = 0.0            # PMOS cascode gates on vss, as in the planning study
LOAD_MARGIN  = 0.05           # load Vds above its Vdsat at tt, set by the NMOS cascode bias
BIAS_L       = 2.0            # um, the nfet mirror length of the mirror primitives
IBIAS_DENSITY = 2.5e-6        # A per um of the nfet mirrors, as in mirror_ncas
BIAS_FINGER  = BRANCH / IBIAS_DENSITY
STACK_MAX    = 6              # series fingers of the NMOS cascode bias diode


@dataclass
class Candidate:
    pair_gm_id: float
    current:    float
    ota:        Ota
    loops:      dict
    settling:   dict          # corner: {step: %}
    slew:       dict          # corner: tail current by equation 6.2, margin included
    gm_needed:  dict          # corner: equation 6.12


def search(switches, folder):
    """The least tail current whose settling estimate meets the row everywhere.

    Every pair density is tried at every current of TAIL_CURRENTS; the
    estimate is the slew-limited two-pole one, at every corner and crossing
    and for both steps.  Returns (current, pair gm/ID), the density being
    the one with the least worst error at that current.
    """
    currents = np.array(TAIL_CURRENTS)
    factors = currents / REFERENCE_CURRENT

    # one row per pair density and corner, one column per current
    rows = {name: [] for name in ("rs", "cp", "cl", "gm")}
    for pair_gm_id in PAIR_GM_ID:
        base = build_ota(REFERENCE_CURRENT, pair_gm_id, folder)
        for corner in CORNERS:
            points = base.points[corner.name]
            fixed_sum, fixed_out = fixed_loads(switches, corner.name, folder)
            drain = drains(points, base.widths, corner.name, folder)
            rows["rs"].append(np.full(len(currents), path_resistance(switches, REFERENCE_PATH,
                                                                    corner.name, folder)))
            rows["cp"].append(points["pair"].cgg * factors + fixed_sum)
            rows["cl"].append(drain * factors + fixed_out)
            rows["gm"].append(points["pair"].gm * factors)
    arrays = {name: np.array(values) for name, values in rows.items()}
    loop = Loop(rs=arrays["rs"], cs=CS, cp=arrays["cp"], cint=CINT, cl=arrays["cl"], gm=arrays["gm"])
    errors = np.maximum(*(settle(loop, step, currents[np.newaxis, :]) for step in STEPS))
    errors = errors.reshape(len(PAIR_GM_ID), len(CORNERS), len(currents)).max(axis=1)
    worst = dict(zip(PAIR_GM_ID, errors))

    for index, current in enumerate(TAIL_CURRENTS):
        options = sorted((errors[index], pair_gm_id) for pair_gm_id, errors in worst.items()
                         if errors[index] <= SETTLING_LIMIT)
        if options:
            return current, options[0][1]
    raise SizingError(f"no tail current up to {TAIL_CURRENTS[-1] * 1e6:.0f} uA with a pair gm/ID from "
                      f"{PAIR_GM_ID[0]:g} to {PAIR_GM_ID[-1]:g} settles within {SETTLING_LIMIT:g} % everywhere")


SUPPLY_LIMIT = 100e-6         # A, the supply_current row at tt


def supply_cap():
    """The largest tail in whole branch pairs that the supply row leaves beside the bias branches."""
    pair = 2 * BRANCH
    return round(math.floor((SUPPLY_LIMIT - sum(BIAS.values())) / pair + 1e-9) * pair, 12)


def tail_current(least):
    """The reference's margin over the least current in whole branch pairs, within the supply row."""
    return min(whole_fingers(with_margin(least)), supply_cap())


def with_margin(current):
    """The reference's 1.4 times current margin, rounded up to 1 uA."""
    return round(math.ceil(SLEW_MARGIN * current * 1e6 - 1e-6) * 1e-6, 12)


def whole_fingers(current):
    """The tail current rounded up to an even number of bias branches, one per load side."""
    pair = 2 * BRANCH
    return round(math.ceil(current / pair - 1e-9) * pair, 12)


def evaluate(current, pair_gm_id, switches, folder, ota=None):
    """Loops, settling, slew and gm figures of one OTA at every corner."""
    ota = ota or scaled(build_ota(REFERENCE_CURRENT, pair_gm_id, folder), current / REFERENCE_CURRENT)
    loops, settling, slew, gm_needed = {}, {}, {}, {}
    for corner in CORNERS:
        loop = loop_at(ota, switches, corner.name, folder)
        loops[corner.name] = loop
        settling[corner.name] = {step: settle(loop, step, current) for step in STEPS}
        slew[corner.name] = SLEW_MARGIN * slew_current(max(STEPS), loop.beta, CS, loop.cl, CINT)
        gm_needed[corner.name] = gm_for_tau(loop.rs, CS, loop.cp, CINT, loop.cl)
    return Candidate(pair_gm_id, current, ota, loops, settling, slew, gm_needed)


# ----------------------------------------------------------------------
# Reset and CMFB
# ----------------------------------------------------------------------

PHI1_HIGH = PHI2_HIGH


@dataclass(frozen=True)
class Reset:
    tau:          float
    needed:       float       # conduction time for RESET_RESIDUE
    periods:      int         # between conversions
    cmfb_periods: int         # power-up CMFB start
    length:       int         # N_RST, the larger


def reset_length(rs, rin, gm, cmfb_periods):
    """DR17: tau = Cint ((Rs/2)(1 + gm Rin) + Rin); rst spans whole periods ending in a phase 1."""
    tau = CINT * ((rs / 2) * (1 + gm * rin) + rin)
    needed = tau * math.log(RESET_START / RESET_RESIDUE)
    periods = max(1, math.ceil((needed - PHI1_HIGH) / PERIOD - 1e-9) + 1)
    return Reset(tau, needed, periods, cmfb_periods, max(periods, cmfb_periods))


def cmfb_periods(error, target=RESET_RESIDUE, cc=CC, cm=CM):
    """Periods for the charge sharing of Cm with Cc to leave ``target`` of ``error``."""
    if error <= target:
        return 0
    return math.ceil(math.log(error / target) / math.log((cc + cm) / cc) - 1e-9)


# ----------------------------------------------------------------------
# Whole flow
# ----------------------------------------------------------------------

@dataclass
class Result:
    switches:     dict
    chosen:       Candidate
    settling_only: tuple      # (least current that meets the row, pair gm/ID)
    vcmi:         float
    vcmo:         float
    vbref:        dict        # corner: load gate voltage
    edges:        dict        # corner: Edges
    swing_room:   float
    gain:         dict        # corner: (centre dB, end dB)
    reset:        Reset
    cmfb:         dict
    faults:       dict
    bias:         dict = field(default_factory=dict)
    folder:       pathlib.Path = tables.FOLDER
    bias_devices: tuple = ()
    load_margins: dict = field(default_factory=dict)
    table_margins: dict = field(default_factory=dict)
    drawn:        tuple = ()

    @property
    def current(self):
        return self.chosen.current + sum(self.bias.values())

    def fingers(self, role):
        """The drawn device of one role."""
        for device in self.drawn:
            if device.role == role:
                return device
        raise SizingError(f"no drawn device {role!r}")


@dataclass(frozen=True)
class BiasDevice:
    name:    str
    model:   str
    w_um:    float            # all parallel fingers together
    l_um:    float            # one finger
    current: float
    task:    str
    series:  int = 1          # fingers in series under one gate


def stack_gate(count, corner, folder):
    """Gate voltage of ``count`` series bias fingers carrying one branch.

    The table has no stacks, so the stack reads as one finger of 1/count
    the width at the same length, which has the same W/L.
    """
    choice = Choice("ncascode_bias", "nfet_01v8", BIAS_L, 0.5, 0.0, 0.0)
    return point(choice, BIAS_FINGER / count, BRANCH, corner, folder).vgs


def bias_generator(ota, folder):
    """The bias branches' devices, and each corner's load Vds above its Vdsat as the table reads it.

    IBIAS enters an nfet diode; an nfet sink mirrors one branch of it into
    the tail reference diode, whose pfet copies feed the vbref replica and
    the NMOS cascode bias.  That bias is a diode of series fingers of the
    bias row, and the count is the one whose gate puts the load nearest
    LOAD_MARGIN above its Vdsat at tt.
    """
    current, widths, typical = ota.current, ota.widths, ota.points["tt"]
    per_tail = widths["tail"] / current
    target = typical["load"].vdsat + LOAD_MARGIN + typical["ncascode"].vgs
    gates = {count: stack_gate(count, "tt", folder) for count in range(1, STACK_MAX + 1)}
    series = min(gates, key=lambda count: (abs(gates[count] - target), count))

    devices = (
        BiasDevice("ibias_diode", "nfet_01v8", BIAS["ibias"] / IBIAS_DENSITY, BIAS_L, BIAS["ibias"],
                   "takes IBIAS"),
        BiasDevice("reference_sink", "nfet_01v8", BIAS_FINGER, BIAS_L, BRANCH,
                   "mirrors IBIAS into the tail reference"),
        BiasDevice("tail_reference", "pfet_01v8", per_tail * BRANCH, CHOICES["tail"].l_um, BRANCH,
                   "diode that the tail mirrors"),
        BiasDevice("replica_source", "pfet_01v8", per_tail * BRANCH, CHOICES["tail"].l_um, BRANCH,
                   "feeds the vbref replica"),
        BiasDevice("vbref_replica", "nfet_01v8", widths["load"] * BRANCH / (current / 2),
                   CHOICES["load"].l_um, BRANCH, "diode at the load's density, gate is vbref"),
        BiasDevice("cascode_source", "pfet_01v8", per_tail * BRANCH, CHOICES["tail"].l_um, BRANCH,
                   "feeds the NMOS cascode bias"),
        BiasDevice("ncascode_bias", "nfet_01v8", BIAS_FINGER, BIAS_L, BRANCH,
                   "diode of series fingers, gate is the NMOS cascode gate", series),
    )
    margins = {}
    for corner in CORNERS:
        points = ota.points[corner.name]
        margins[corner.name] = stack_gate(series, corner.name, folder) - points["ncascode"].vgs - points["load"].vdsat
    return devices, margins


# ----------------------------------------------------------------------
# Drawn fingers
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Drawn:
    """One device as the layout draws it; the pair, cascodes and loads per side."""
    role:    str
    model:   str
    fingers: int
    width:   int              # nm per finger
    length:  int              # nm
    series:  int = 1


FINGER_LIMIT = {"nfet_01v8": 2.0, "pfet_01v8": 4.0}   # um per cascode finger
PAIR_FINGERS = 4              # per side, the AABBBBAA row of diffpair_cc
FINGER_STEP  = 10             # nm


def finger_nm(width_um, count):
    """Width of one of ``count`` fingers in nm, on FINGER_STEP."""
    return int(round(width_um * 1000 / count / FINGER_STEP)) * FINGER_STEP


def even_count(width_um, limit):
    count = math.ceil(width_um / limit - 1e-9)
    return count + count % 2


def drawn_devices(ota, devices):
    """Finger counts and widths of every OTA and bias device.

    The tail is one pfet finger per bias branch and each load side one nfet
    finger per two, so the vbref replica, one load finger, runs at the
    loads' density.  Cascode rows get an even count, a source at each end.
    """
    count = ota.current / BRANCH
    if abs(count - round(count)) > 1e-6 or round(count) % 2:
        raise SizingError(f"tail current {ota.current * 1e6:.2f} uA is not an even number of "
                          f"{BRANCH * 1e6:g} uA branches")
    tail_fingers = round(count)
    side = tail_fingers // 2
    widths = ota.widths

    def length(role):
        return round(CHOICES[role].l_um * 1000)

    plan = [
        Drawn("tail", "pfet_01v8", tail_fingers, finger_nm(widths["tail"], tail_fingers), length("tail")),
        Drawn("pair", "pfet_01v8", PAIR_FINGERS, finger_nm(widths["pair"], PAIR_FINGERS), length("pair")),
    ]
    for role in ("pcascode", "ncascode"):
        model = CHOICES[role].model
        fingers = even_count(widths[role], FINGER_LIMIT[model])
        plan.append(Drawn(role, model, fingers, finger_nm(widths[role], fingers), length(role)))
    plan.append(Drawn("load", "nfet_01v8", side, finger_nm(widths["load"], side), length("load")))

    for device in devices:
        fingers = max(1, round(device.current / BRANCH)) if device.name == "ibias_diode" else 1
        plan.append(Drawn(device.name, device.model, fingers, finger_nm(device.w_um, fingers),
                          round(device.l_um * 1000), device.series))
    return tuple(plan)


def bias_currents(devices):
    """Current of each bias branch: IBIAS and what each pfet source or diode draws from VDD."""
    drawn = {device.name: device.current for device in devices}
    return {"ibias": drawn["ibias_diode"], "tail_reference": drawn["tail_reference"],
            "vbref_replica": drawn["replica_source"], "ncascode_bias": drawn["cascode_source"]}


def common_modes(ota, load_margins):
    """VCMI, VCMO and every corner's edges; fails when an edge misses its margin."""
    windows = {}
    for corner in CORNERS:
        points = ota.points[corner.name]
        pair, tail, pcascode = points["pair"], points["tail"], points["pcascode"]
        high = corner.vdd - pair.vgs - tail.vdsat - corner.margin
        low = CASCODE_GATE + pcascode.vgs + pair.vdsat + corner.margin - pair.vgs
        windows[corner.name] = (low, high)
    vcmi = place_vcmi(windows)
    found = {corner.name: edges(corner, vcmi, CASCODE_GATE, ota.points[corner.name], load_margins[corner.name])
             for corner in CORNERS}
    for corner in CORNERS:
        check_edges(corner, found[corner.name])
    vcmo, room = place_vcmo(found)
    return vcmi, vcmo, found, room


def size(folder=None):
    """The whole flow; raises SizingError on unusable tables or a missed limit."""
    folder = folder or tables.FOLDER
    vcmi, vcmo, vbref = 0.2, 0.55, 0.75
    for _ in range(4):
        switches = size_switches(vcmi, vcmo, vbref, folder)
        settling_only = search(switches, folder)
        candidate = evaluate(tail_current(settling_only[0]), settling_only[1], switches, folder)
        devices, table_margins = bias_generator(candidate.ota, folder)
        load_margins = {corner.name: LOAD_MARGIN for corner in CORNERS}
        new_vcmi, new_vcmo, found, room = common_modes(candidate.ota, load_margins)
        new_vbref = candidate.ota.points[SWITCH_CORNER]["load"].vgs
        settled = (abs(new_vcmi - vcmi) < 1e-9 and abs(new_vcmo - vcmo) < 1e-9
                   and abs(new_vbref - vbref) < 0.005)
        vcmi, vcmo, vbref = new_vcmi, new_vcmo, new_vbref
        if settled:
            break
    else:
        raise SizingError("VCMI, VCMO and vbref did not settle in four passes")
    ota = candidate.ota

    # gain at the centre and at the swing ends
    gain = {corner.name: (gain_db(ota.points[corner.name]), gain_db(end_points(ota, corner.name, folder)))
            for corner in CORNERS}
    for corner in CORNERS:
        check_gain(corner, gain[corner.name][1])

    # reset and CMFB
    loads_vbref = {corner.name: ota.points[corner.name]["load"].vgs for corner in CORNERS}
    start_error = max(abs(vcmo - value) for value in loads_vbref.values())
    periods = cmfb_periods(start_error)
    rs = tables.switch(switches["reset_out"].model, SWITCH_CORNER, folder).ron(switches["reset_out"].volts,
                                                                               switches["reset_out"].width)
    rin = tables.switch(switches["reset_in"].model, SWITCH_CORNER, folder).ron(switches["reset_in"].volts,
                                                                               switches["reset_in"].width)
    reset = reset_length(rs, rin, ota.points[SWITCH_CORNER]["pair"].gm, periods)

    cmfb = {}
    for corner in CORNERS:
        points = ota.points[corner.name]
        vcmfb = 2 * points["load"].cgg + WIRING + switch_load(switches, ("cmfb_ctrl", "cmfb_ctrl"), corner.name, folder)
        share = 2 * (CC + CM) / (2 * (CC + CM) + vcmfb)
        loop = candidate.loops[corner.name]
        cmfb[corner.name] = {"vcmfb_f": vcmfb, "share": share,
                             "speed": share * points["load"].gm / (loop.beta * points["pair"].gm)}
    cmfb["periods_10pct"] = math.ceil(math.log(10) / math.log((CC + CM) / CC) - 1e-9)
    cmfb["periods_1mv"] = periods
    cmfb["start_error"] = start_error

    # planted faults predicted
    faults = {}
    widths = dict(ota.widths)
    widths["pair"] = ota.widths["pair"] / 4
    quartered = build_ota(candidate.current, candidate.pair_gm_id, folder, widths=widths)
    faults["pair_w_quartered"] = {corner.name: max(settle(loop_at(quartered, switches, corner.name, folder), step,
                                                          candidate.current) for step in STEPS)
                                  for corner in SIGNED}
    short = {"pcascode": FAULT_CASCODE_L, "ncascode": FAULT_CASCODE_L}
    shortened = build_ota(candidate.current, candidate.pair_gm_id, folder, widths=ota.widths, lengths=short)
    faults["cascode_l_minimum"] = {corner.name: gain_db(end_points(shortened, corner.name, folder, short))
                                   for corner in SIGNED}

    return Result(switches, candidate, settling_only, vcmi, vcmo, loads_vbref, found, room, gain,
                  reset, cmfb, faults, bias_currents(devices), pathlib.Path(folder), devices, load_margins,
                  table_margins, drawn_devices(ota, devices))


_result = None


def result():
    """The flow's result, computed once per process."""
    global _result
    if _result is None:
        _result = size()
    return _result


def switch_sizes():
    """(role, model, width in nm, fingers) of every switch, for the switch_n cells."""
    return [(switch.role, switch.model, round(switch.width * 1000), switch.fingers)
            for switch in result().switches.values()]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

HEADER = ("..  Generated by 'make sizing' (python3 -m brasc.sizing) from the tables in\n"
          "..  benches/tables; do not edit.\n")

STUDY = {"tail_ua": 52, "supply_ua": 58, "pair": "24/0.35", "pcascode": "24/0.25", "ncascode": "10/0.25",
         "load": "14/1", "tail": "112/1", "vcmi": 0.2}


def _table(heads, rows):
    """A reStructuredText simple table."""
    cells = [list(heads)] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def _title(number, text):
    heading = f"{number}. {text}"
    return f"{heading}\n{'-' * len(heading)}\n"


def fF(value):
    return f"{value * 1e15:.1f}"


def uA(value):
    return f"{value * 1e6:.1f}"


def report(found):
    """doc/sizing.rst from one result."""
    chosen, ota = found.chosen, found.chosen.ota
    names = [corner.name for corner in CORNERS]
    parts = [HEADER, "Sizing of the first integrator\n==============================\n"]

    parts.append(_title(1, "Inputs"))
    parts.append("The sizing starts from the capacitors, the clock and the loads below. Corners run "
                 "at their own supply and temperature; ss_cold and ff_hot are the crossings at "
                 "1.62 V.\n")
    parts.append(_table(("Item", "Value"), [
        ("Cs, Cint per half", f"{fF(CS)} fF, {fF(CINT)} fF"),
        ("Next-stage Cs", f"{fF(CS2)} fF"),
        ("Comparator input, wiring per node", f"{fF(COMPARATOR_INPUT)} fF, {fF(WIRING)} fF (allowances)"),
        ("capbank plate to vss: sum, out, csout", f"{fF(CAPBANK_SUM)}, {fF(CAPBANK_OUT)}, {fF(CAPBANK_CSOUT)} fF"),
        ("Cc, Cm of the CMFB", f"{fF(CC)} fF, {fF(CM)} fF"),
        ("Period, settling window", f"{PERIOD * 1e9:g} ns, {WINDOW * 1e9:.1f} ns"),
        ("Steps", ", ".join(f"{step:g} V" for step in STEPS) + " differential"),
        ("DAC levels, input", f"{VREFN:g} V and {VREFP:g} V, {INPUT_CM:g} V plus or minus 0.2 V per side"),
    ]) + "\n")

    parts.append(_title(2, "Switches"))
    parts.append(f"Each switch is sized at ss, -40 C, with its gate at 1.62 V and at its own node voltage, "
                 f"so that the switches in series with Cs in one phase stay under "
                 f"{SWITCH_LIMIT / CS / 1000:.2f} kohm, which times Cs is {SWITCH_LIMIT * 1e12:.0f} ps, "
                 f"a quarter of T/10. In phase 2 the reference reaches Cs through three switches: the "
                 f"DAC switch that dp or dn closes, the input-side switch on phi2d and the transfer "
                 f"switch. Switches in series share the budget with widths in proportion to the square "
                 f"root of their unit resistance, which gives the least total width. nfet_01v8_lvt "
                 f"replaces nfet_01v8 only where nfet_01v8 would need more than {LVT_RATIO:g} times "
                 f"its width, and the reason is given.\n\n"
                 f"The CMFB switches carry Cm alone, so their paths are held to the same "
                 f"{SWITCH_LIMIT * 1e12:.0f} ps with Cm, and most come out at the least width. Their "
                 f"channel charge lands on Cm and on vcmfb, where it sets the output common mode. In "
                 f"trial transients of the integrator on the extracted ota, not kept, switches sized "
                 f"against Cs left the common mode about 30 mV under VCMO, and switches of the least "
                 f"width left it within 5 mV of VCMO.\n")
    rows = []
    for switch in found.switches.values():
        resistance = tables.switch(switch.model, SWITCH_CORNER, found.folder).ron(switch.volts, switch.width)
        rows.append((switch.role, switch.node, f"{switch.volts:.3f}", switch.model, f"{switch.width:.2f}",
                     switch.fingers, f"{resistance / 1000:.2f}", switch.reason or "-"))
    parts.append(_table(("Role", "Node", "V", "Model", "W um", "Fingers", "R kohm", "Reason"), rows) + "\n")
    parts.append("The series paths come out as follows at ss -40 C, each with the capacitor it charges.\n")
    rows = []
    for path in PATHS + (("refn", "dac", "transfer"), ("reset_in",), ("reset_out",)):
        total = path_resistance(found.switches, path, SWITCH_CORNER, found.folder)
        capacitor, name = (CM, "Cm") if path in CMFB_PATHS else (CS, "Cs")
        rows.append((" + ".join(path), f"{total / 1000:.2f}", name, f"{total * capacitor * 1e12:.0f}"))
    parts.append(_table(("Path", "R kohm", "With", "R C ps"), rows) + "\n")

    parts.append(_title(3, "Feedback factor and loop time constant"))
    parts.append("In phase 2 the summing node carries the pair's gate, the capbank plates, the off "
                 "switches and wiring; the output carries the next stage, the comparator, Cc and Cm, "
                 "the cascode drains and the capbank output plate. The loop time constant is "
                 "equation 6.10 of the reference with the summing node kept in beta, and the gm for "
                 "tau at T/10 is equation 6.12 in the same form.\n")
    rows = []
    for name in names:
        loop = chosen.loops[name]
        tau = loop_tau(loop)
        rows.append((name, fF(loop.cp), fF(loop.cl), f"{loop.beta:.3f}", f"{loop.rs / 1000:.2f}",
                     f"{loop.gm * 1e6:.0f}", f"{chosen.gm_needed[name] * 1e6:.0f}", f"{tau * 1e9:.3f}",
                     "yes" if tau <= TAU_LIMIT else "no"))
    parts.append(_table(("Corner", "Csum fF", "Cout fF", "beta", "Rs kohm", "gm uS", "gm 6.12 uS",
                         "tau ns", "under T/10"), rows) + "\n")

    parts.append(_title(4, "Tail current"))
    least, density = found.settling_only
    text = (f"Condition 5.29 does not hold here, so the settling estimate is the two-pole form of "
                 f"equations 5.25 to 5.28, with the right-half-plane zero of the path through Cint. "
                 f"The half circuit is integrated over the {WINDOW * 1e9:.1f} ns window with the OTA "
                 f"current held to half the tail current, so slewing is in the estimate. The least "
                 f"tail current at which both steps settle within {SETTLING_LIMIT:g} % at every corner "
                 f"and crossing is {uA(least)} uA, with the pair at gm/ID {density:g}. ")
    wanted = whole_fingers(with_margin(least))
    if chosen.current < wanted:
        worst = max(max(errors.values()) for errors in chosen.settling.values())
        text += (f"The reference's 1.4 times current margin would ask for {uA(wanted)} uA. The "
                     f"supply row of {uA(SUPPLY_LIMIT)} uA at tt leaves {uA(chosen.current)} uA in whole "
                     f"branch pairs beside the bias branches of section 12, so the tail takes that, "
                     f"{chosen.current / least:.2f} times the least current. There the estimate's worst "
                     f"error is {worst:.2f} %"
                     + (", over the row; the extracted block settles faster than the estimate, and the "
                        "``settle`` bench on it decides. " if worst > SETTLING_LIMIT else ". "))
    else:
        text += f"The reference's 1.4 times current margin makes the tail {uA(chosen.current)} uA. "
    text += ("Where section 3 shows tau above T/10, the two-pole estimate still settles within "
             "the row; equation 6.12 is given as the reference's single-pole measure.\n")
    parts.append(text)
    parts.append("Equation 6.2 asks the output to slew the whole step over beta within the window, "
                 "which assumes switches of no resistance. Section 5.4 of the reference calls that "
                 "much worse than simulated; the table gives it with its 1.4 margin against the "
                 "chosen tail.\n")
    rows = [(name, uA(chosen.slew[name]), uA(chosen.current),
             "met" if chosen.current >= chosen.slew[name] else "not met") for name in names]
    parts.append(_table(("Corner", "Eq. 6.2 x 1.4 uA", "Tail uA", "Condition"), rows) + "\n")

    parts.append(_title(5, "Devices"))
    parts.append("Widths come from the gm/ID tables at tt at each device's length and density. "
                 "The cascodes run at a lower density than the pair. Every corner reads the same "
                 "width and current back from its own table.\n")
    rows = []
    for role, choice in CHOICES.items():
        gm_id = chosen.pair_gm_id if role == "pair" else choice.gm_id
        current = chosen.current if role == "tail" else chosen.current / 2
        rows.append((role, choice.model, f"{ota.widths[role]:.2f}", f"{choice.l_um:g}", f"{gm_id:g}",
                     uA(current)))
    parts.append(_table(("Device", "Model", "W um", "L um", "gm/ID tt", "I uA"), rows) + "\n")
    parts.append("Source-gate voltage and saturation voltage at every corner, in volts.\n")
    rows = [(role,) + tuple(f"{ota.points[name][role].vgs:.3f} / {ota.points[name][role].vdsat:.3f}"
                            for name in names) for role in CHOICES]
    parts.append(_table(("Device",) + tuple(names), rows) + "\n")

    parts.append(_title(6, "Bias generator"))
    series = next(device.series for device in found.bias_devices if device.name == "ncascode_bias")
    parts.append("IBIAS enters an nfet diode built like the mirror primitives. An nfet sink mirrors one "
                 f"{uA(BRANCH)} uA branch of it into the tail reference diode, and pfet copies of that diode "
                 "feed the vbref replica and the NMOS cascode bias. The cascode bias is a diode of "
                 f"{series} series fingers of the bias row, the count whose gate puts the load nearest "
                 f"{LOAD_MARGIN:g} V above its Vdsat at tt.\n")
    rows = [(device.name, device.model, f"{device.w_um:.2f}", f"{device.l_um:g}", device.series,
             uA(device.current), device.task) for device in found.bias_devices]
    parts.append(_table(("Device", "Model", "W um", "L um", "Series", "I uA", "Task"), rows) + "\n")
    parts.append("The table has no stacked devices, so it reads the stack as one finger of the same "
                 "W/L; an ngspice operating point of the stack alone sits 17 to 35 mV higher, "
                 "most of it from the stacking (tests/test_crosscheck_sizing.py). The output limits of section 7 take the load "
                 f"{LOAD_MARGIN:g} V above its Vdsat at every corner, as a tracking bias would hold it. "
                 "Where the table puts the load with this stack, in volts above its Vdsat, is below.\n")
    rows = [(name, f"{found.table_margins[name]:.3f}") for name in names]
    parts.append(_table(("Corner", "Load V by the table"), rows) + "\n")

    parts.append(_title(7, "Common modes"))
    parts.append(f"The tail edge is VDD - VCMI - |Vgs,pair| - Vdsat,tail and the pair edge is "
                 f"Vsd,pair - Vdsat,pair, with the PMOS cascode gates at {CASCODE_GATE:g} V. Each "
                 f"must leave 0.1 V at tt, ss and ff and 0.05 V at the crossings. VCMI sits in the "
                 f"middle of the window that all corners leave: {found.vcmi:.3f} V. The output limits "
                 f"keep both cascodes saturated, with the load {LOAD_MARGIN:g} V above its Vdsat. "
                 f"VCMO centres the widest symmetric swing: {found.vcmo:.3f} V, which leaves "
                 f"{found.swing_room * 1000:.0f} mV beyond plus or minus {SWING:g} V at the worst corner.\n")
    rows = [(name, f"{found.edges[name].tail:.3f}", f"{found.edges[name].pair:.3f}",
             f"{corner.margin:g}", f"{found.edges[name].output_low:.3f}", f"{found.edges[name].output_high:.3f}")
            for name, corner in zip(names, CORNERS)]
    parts.append(_table(("Corner", "Tail edge V", "Pair edge V", "Least V", "Output low V",
                         "Output high V"), rows) + "\n")
    parts.append("The headroom of the other devices, Vds less Vdsat at VCMO, in volts; a swing end "
                 f"takes {SWING:g} V from one cascode.\n")
    rows = [(name, f"{found.edges[name].output_high - found.vcmo:.3f}",
             f"{found.vcmo - found.edges[name].output_low:.3f}", f"{found.load_margins[name]:.3f}")
            for name in names]
    parts.append(_table(("Corner", "PMOS cascode V", "NMOS cascode V", "Load V"), rows) + "\n")

    parts.append(_title(8, "Settling and gain"))
    parts.append("Settling error at the end of the window for both steps, and the telescopic gain "
                 "gm1 over the cascoded output conductance, at the centre and at a swing end where "
                 f"each cascode keeps {END_VDS:g} V. The sizing fails an end gain under the "
                 f"{GAIN_ROW:g} dB row at any corner or crossing, and aims at {GAIN_TARGET:g} dB; "
                 f"the least end gain is {min(end for _, end in found.gain.values()):.1f} dB.\n")
    rows = [(name,) + tuple(f"{chosen.settling[name][step]:.2f}" for step in STEPS)
            + tuple(f"{value:.1f}" for value in found.gain[name]) for name in names]
    parts.append(_table(("Corner",) + tuple(f"{step:g} V step %" for step in STEPS)
                        + ("Gain centre dB", "Gain end dB"), rows) + "\n")

    parts.append(_title(9, "Reset"))
    reset = found.reset
    worst = max(POWERUP_NEEDED, key=POWERUP_NEEDED.get)
    *powerup_corners, last_corner = POWERUP_NEEDED
    *powerup_periods, last_periods = POWERUP_NEEDED.values()
    parts.append(f"The loop opposes the discharge of Cint, which decays with tau = Cint ((Rs/2)(1 + gm Rin) "
                 f"+ Rin) at ss -40 C (DR17), Rs being the output short and Rin the input reset switch: "
                 f"{reset.tau * 1e9:.2f} ns. A 0.3 V start falls to 1 mV in {reset.needed * 1e9:.1f} ns "
                 f"of conduction, {reset.periods} periods between conversions. After power-up the CMFB "
                 f"must also charge Cc to {found.cmfb['start_error'] * 1000:.0f} mV from nothing, "
                 f"{reset.cmfb_periods} periods to 1 mV by the estimate of section 10. rst therefore spans "
                 f"{reset.length} periods, rising at the start of a phase 1 and falling at the end of one.\n\n"
                 f"The power-up estimate does not hold, and {reset.length} periods serve only the reset "
                 f"between conversions. The ``reset`` bench starts the block uncharged with its supply "
                 f"ramping: the bias generator's vbp node, pulled down by one 2.5 uA branch, settles only "
                 f"after about 12 periods, and the CMFB then walks vcmfb up by a few tens of millivolts a "
                 f"period, because Cm shares its charge with the load gates on vcmfb as well as with Cc. "
                 f"With rst held for {reset.length} periods the first conversion after power-up fails at "
                 f"every corner. On the extracted block the power-up start needs "
                 f"{', '.join(map(str, powerup_periods))} and {last_periods} periods at "
                 f"{', '.join(powerup_corners)} and {last_corner} to leave the "
                 f"output common mode within 10 mV of the 0.3 V start's. After power-up rst is "
                 f"therefore held for {POWERUP_RESET} periods, {POWERUP_RESET - POWERUP_NEEDED[worst]} over "
                 f"the {POWERUP_NEEDED[worst]} of {worst} (integrator datasheet, section 6.1).\n")

    parts.append(_title(10, "Switched-capacitor CMFB"))
    parts.append(f"Cc and Cm are {fF(CC)} fF each, so in phase 2 each output carries {fF(CC + CM)} fF, "
                 f"a third of Cs. Taking Cm and Cc alone, each period halves the common-mode error held "
                 f"on Cc: {found.cmfb['periods_10pct']} periods to 10 % and {found.cmfb['periods_1mv']} to "
                 f"1 mV from the power-up error. The load gates on vcmfb, listed below, are left out of "
                 f"that estimate; section 9 says what they do at power-up. The common-mode loop must not be much faster than the "
                 f"differential one; the ratio below is the share of the output common mode reaching "
                 f"vcmfb times the load gm, over beta times the pair gm.\n")
    rows = [(name, fF(found.cmfb[name]["vcmfb_f"]), f"{found.cmfb[name]['share']:.3f}",
             f"{found.cmfb[name]['speed']:.2f}") for name in names]
    parts.append(_table(("Corner", "vcmfb fF", "Share", "Speed ratio"), rows) + "\n")

    parts.append(_title(11, "Planted faults"))
    parts.append("Two faults of section 8 of the plan change sizes the design's margin could hide. "
                 "The predictions below are for the signed-off corners.\n")
    rows = [("pair W quartered, settling %",) + tuple(f"{found.faults['pair_w_quartered'][c.name]:.2f}" for c in SIGNED),
            ("cascode L 0.15 um, end gain dB",) + tuple(f"{found.faults['cascode_l_minimum'][c.name]:.1f}" for c in SIGNED)]
    parts.append(_table(("Fault",) + tuple(corner.name for corner in SIGNED), rows) + "\n")

    parts.append(_title(12, "Current"))
    parts.append("The block's current is the tail and the bias branches; IBIAS is counted as the "
                 "plan asks.\n")
    rows = [("tail", uA(chosen.current))] + [(name, uA(value)) for name, value in found.bias.items()]
    rows.append(("total", uA(found.current)))
    parts.append(_table(("Branch", "uA"), rows) + "\n")
    parts.append(f"The aim of 40 uA or less is not met: {uA(found.current)} uA. The planning study drew "
                 f"{STUDY['supply_ua']} uA with a {STUDY['tail_ua']} uA tail ({STUDY['tail']}), a "
                 f"{STUDY['pair']} pair, {STUDY['pcascode']} PMOS and {STUDY['ncascode']} NMOS cascodes "
                 f"and {STUDY['load']} loads, with an ideal CMFB. Here the least current that meets the "
                 f"row is {uA(least)} uA of tail; the capbank plates, the block's wiring, the next "
                 f"stage and the CMFB load the loop.\n")

    parts.append(_title(13, "Drawn fingers"))
    parts.append(f"The layout draws each device in fingers. The tail is one pfet finger per "
                 f"{uA(BRANCH)} uA bias branch, rounded up to an even count, so the tail current above "
                 f"is a whole number of branches. Each load side has half as many fingers as the tail, "
                 f"and the vbref replica is one load finger at one branch, so it runs at the loads' "
                 f"density. Counts of the pair, cascodes and loads are per side.\n")
    rows = [(device.role, device.model, device.fingers, f"{device.width / 1000:.2f}",
             f"{device.length / 1000:g}", device.series) for device in found.drawn]
    parts.append(_table(("Device", "Model", "Fingers", "Finger W um", "L um", "Series"), rows) + "\n")
    return "\n".join(parts)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brasc.sizing")
    parser.add_argument("--tables", default=str(tables.FOLDER), help="folder of the gm/ID and switch tables")
    parser.add_argument("--report", default=str(REPORT), help="reStructuredText report to write")
    options = parser.parse_args(argv)
    try:
        found = size(pathlib.Path(options.tables))
        text = report(found)
    except (SizingError, tables.TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    pathlib.Path(options.report).write_text(text)
    print(f"sizing: tail {uA(found.chosen.current)} uA, total {uA(found.current)} uA, "
          f"VCMI {found.vcmi:.3f} V, VCMO {found.vcmo:.3f} V; wrote {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
