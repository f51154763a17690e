# ----------------------------------------------------------------------
# ota_benches.py   Deck parameters and stand-in runs for the OTA benches
# ----------------------------------------------------------------------

import re

from brasc.netlist import spice
from tests import spice_run

BENCHES = spice_run.ROOT / "benches"
OTA_VIEW = spice_run.ROOT / "views" / "ota.spice"
BLOCK_VIEW = spice_run.ROOT / "views" / "integrator1.spice"

LOOP_CELLS = ["capbank", "cmfb_sc", "switch_n_input", "switch_n_sample", "switch_n_transfer", "switch_n_refp",
              "switch_n_refn"]

STANDIN_OCM = 0.485
STANDIN_CIN = 100e-15     # F on each stand-in input, a third of the loop's capacitance at the summing node

# block nets as the phase 1 decks name them, clocks at their phase 1 level
PHASE_1_NETS = {"voutp": "out_p", "voutn": "out_n", "vinp": "vin", "vinn": "vin", "vcmo": "vcmoref", "vss": "0",
                "phi1": "vdd", "phi1d": "vdd", "dp": "vdd", "phi2": "0", "phi2d": "0", "dn": "0", "rst": "0"}

PARAM = re.compile(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


class DeckError(ValueError):
    """A deck or view that lacks what a test reads from it."""


def deck_params(text):
    """Every one-name .param line of a deck, {name: value as written}."""
    found = {}
    for name, value in PARAM.findall(text):
        name = name.lower()
        if name in found:
            raise DeckError(f".param {name} is set twice")
        try:
            float(value)
        except ValueError:
            raise DeckError(f".param {name} = {value} is not a number") from None
        found[name] = value
    return found


def agrees_to_printed_digits(printed, value):
    """True when value rounds to the deck's number at the digits the deck prints."""
    decimals = len(printed.partition(".")[2])
    return abs(float(printed) - value) < 0.5 * 10 ** -decimals


def with_param(text, name, value):
    """The deck with its one .param line for name set to value."""
    pattern = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$")
    if len(pattern.findall(text)) != 1:
        raise DeckError(f"the deck has no single .param {name} line")
    return pattern.sub(f".param {name} = {value!r}", text)


def fingers(role, view=OTA_VIEW):
    """Number of repeated instances X<role>_<n> in the ota view."""
    count = len(re.findall(rf"(?im)^X{re.escape(role)}_\d+\s", view.read_text()))
    if count == 0:
        raise DeckError(f"{view} has no instance of {role}")
    return count


def block_standin(lines):
    """A behavioural integrator1 with its bias nets tied off and the given element lines."""
    return "\n".join([
        ".subckt integrator1 vinp vinn vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d "
        "rst vdd vss",
        "Rbias ibias vss 10k",
        "Vbref vbref vss 0.66",
        "Rcmfb vcmfb vss 1e6",
        *lines,
        ".ends integrator1",
    ])


def run_standin(deck_text, standin, folder, name="standin", cells=()):
    """A deck with a behavioural ota, the named cells' views and, with cells, the tt models.

    Returns what ngspice printed and whether the run failed; a failed run's
    output is read back from its log so that its lines can be checked.
    """
    lines = deck_text.splitlines()
    header = spice_run.header("tt", cells) if cells else ".param vdd=1.8\n"
    deck = "\n".join([lines[0], header.rstrip(), standin.rstrip(), *lines[1:]]) + "\n"
    try:
        return spice_run.run(deck, folder, name), False
    except spice_run.SpiceError:
        log = folder / f"{name}.log"
        if not log.is_file():
            raise
        return log.read_text(), True


def transconductor(gm=0.5e-3, ro=1e6, sign=1, ocm=STANDIN_OCM, cpole=0.22e-12, offset=0.0):
    """Transconductor with one inner pole, near 700 MHz by default, and a fixed output common mode.

    offset is added to the differential input, in V.
    """
    return "\n".join([
        ".subckt ota vinp vinn voutp voutn vcmfb vbref ibias vdd vss",
        "Vbref vbref vss 0.7",
        "Rbias ibias vss 10k",
        f"Vocm  ocm vss {ocm}",
        f"Cin_p vinp vss {STANDIN_CIN!r}",
        f"Cin_n vinn vss {STANDIN_CIN!r}",
        "Ediff diff offset vinp vinn 1",
        f"Voffset offset vss {offset!r}",
        "Rpole diff pole 1k",
        f"Cpole pole vss {cpole!r}",
        f"Gp vss voutp pole vss {sign * gm / 2!r}",
        f"Gn voutn vss pole vss {sign * gm / 2!r}",
        f"Ro_p voutp ocm {ro!r}",
        f"Ro_n voutn ocm {ro!r}",
        ".ends ota",
    ])


def phase_1_cells(inputs=("sum_p", "sum_n"), view=BLOCK_VIEW):
    """The block's instances as (cell, nodes) in the phase 1 decks' nets, sorted.

    inputs are the deck's nets on the ota's two inputs, which a loop probe
    takes apart from the summing nodes.
    """
    circuits = spice.subcircuits(view.read_text())
    if "integrator1" not in circuits:
        raise DeckError(f"{view} holds no integrator1")
    found = []
    for _, words in circuits["integrator1"][1]:
        if words[0].lower().startswith("x"):
            nodes = [PHASE_1_NETS.get(node, node) for node in words[1:-1]]
            if words[-1] == "ota":
                nodes[:2] = inputs
            found.append((words[-1], tuple(nodes)))
    return sorted(found)


def deck_cells(text):
    """A deck's subcircuit instances as (cell, nodes), sorted."""
    netlist = text.split(".control")[0].splitlines()
    found = [(words[-1], tuple(words[1:-1])) for words in (line.split() for line in netlist)
             if words and words[0].lower().startswith("x")]
    return sorted(found)
