# ----------------------------------------------------------------------
# test_integrator_cells.py   cmfb_sc and integrator1 against the plan
# ----------------------------------------------------------------------

import re

import pytest

from brasc import build, sizing
from brasc.cells import cmfb, integrator
from brasc.cells.switch import for_role
from brasc.layout import sky130
from brasc.layout.shapes import CellError
from brasc.netlist import spice
from brasc.primitives.capmim import CA_NOMINAL, DW_NOMINAL

CMFB_PORTS = ("voutp", "voutn", "vcmfb", "vcmo", "vbref", "phi1", "phi2", "vdd", "vss")
BLOCK_PORTS = ("vinp", "vinn", "vrefp", "vrefn", "dp", "dn", "vcmi", "vcmo", "voutp", "voutn", "ibias",
               "phi1", "phi1d", "phi2", "phi2d", "rst", "vdd", "vss")


def instances(cell):
    """{instance: (child cell name, {child port: net})}."""
    return {placed.name: (placed.cell.name, dict(placed.nets)) for placed in cell.instances}


def switch(cell, name):
    child, nets = instances(cell)[name]
    return child, (nets["d"], nets["s"], nets["g"])


# ----------------------------------------------------------------------
# cmfb_sc
# ----------------------------------------------------------------------

def test_cmfb_ports_follow_the_plan():
    assert build.make("cmfb_sc").ports == CMFB_PORTS


# Cm samples VCMO against vbref in phase 1 and lies between the output and
# vcmfb in phase 2, beside Cc; each switch's role names its sizing row.
CMFB_SWITCHES = {
    "vcmo_p": ("cmfb_vcmo", ("cmt_p", "vcmo",  "phi1")),
    "bias_p": ("cmfb_bias", ("cmb_p", "vbref", "phi1")),
    "out_p":  ("cmfb_out",  ("cmt_p", "voutp", "phi2")),
    "ctrl_p": ("cmfb_ctrl", ("cmb_p", "vcmfb", "phi2")),
    "vcmo_n": ("cmfb_vcmo", ("cmt_n", "vcmo",  "phi1")),
    "bias_n": ("cmfb_bias", ("cmb_n", "vbref", "phi1")),
    "out_n":  ("cmfb_out",  ("cmt_n", "voutn", "phi2")),
    "ctrl_n": ("cmfb_ctrl", ("cmb_n", "vcmfb", "phi2")),
}


@pytest.mark.parametrize("name", sorted(CMFB_SWITCHES))
def test_cmfb_switch_wiring_and_size(name):
    role, nets = CMFB_SWITCHES[name]
    child, found = switch(build.make("cmfb_sc"), name)
    assert found == nets
    assert child == for_role(role).name


def test_cmfb_vcmfb_switches_are_lvt_at_the_least_width():
    for role in ("cmfb_bias", "cmfb_ctrl"):
        cell = for_role(role)
        (device,) = cell.devices
        assert device.model == "nfet_01v8_lvt"
        assert device.w == round(sizing.result().switches[role].width * 1000) == 420


def test_cmfb_capacitors_hold_cc_and_cm():
    cell = build.make("cmfb_sc")
    nets = {device.name: (device.net("c0"), device.net("c1")) for device in cell.devices}
    assert nets == {"CM_P": ("cmt_p", "cmb_p"), "CC_P": ("voutp", "vcmfb"),
                    "CC_N": ("voutn", "vcmfb"), "CM_N": ("cmt_n", "cmb_n")}
    for device in cell.devices:
        farads = CA_NOMINAL * (device.w / 1000 + DW_NOMINAL) * (device.l / 1000 + DW_NOMINAL)
        assert farads == pytest.approx(sizing.CC, rel=0.01)
        assert farads == pytest.approx(sizing.CM, rel=0.01)


def test_cmfb_unit_refuses_unequal_cc_and_cm(monkeypatch):
    monkeypatch.setattr(sizing, "CM", sizing.CC * 1.5)
    with pytest.raises(CellError, match="Cc and Cm differ"):
        cmfb.capm_side()


def test_cmfb_vcmfb_track_as_far_from_either_output():
    order = cmfb.NORTH
    assert abs(order.index("vcmfb") - order.index("voutp")) == abs(order.index("vcmfb") - order.index("voutn"))
    for side in "pn":
        output = order.index(f"vout{side}")
        assert {order[output - 1], order[output + 1]} == {f"cmt_{side}", f"cmb_{side}"}


def test_lvt_switch_carries_lvtn_round_its_gate():
    cell = for_role("cmfb_bias")
    (lvtn,) = [rect for rect in cell.rects if rect.layer == "lvtn"]
    diff = next(rect for rect in cell.rects if rect.layer == "diff")
    gate = next(rect for rect in cell.rects if rect.layer == "poly" and rect.y1 > diff.y1 and rect.x0 > diff.x0)
    assert lvtn.y0 == diff.y0 - sky130.LVTN_ENCLOSURE and lvtn.y1 == diff.y1 + sky130.LVTN_ENCLOSURE
    assert lvtn.x0 == gate.x0 - sky130.LVTN_ENCLOSURE and lvtn.x1 == gate.x1 + sky130.LVTN_ENCLOSURE
    assert not [rect for rect in for_role("sample").rects if rect.layer == "lvtn"]


# ----------------------------------------------------------------------
# integrator1
# ----------------------------------------------------------------------

def test_block_ports_follow_the_plan():
    assert build.make("integrator1").ports == BLOCK_PORTS


# the p half and the n half of plan section 6.1, the DAC pair swapped on the n half
BLOCK_SWITCHES = {
    "input_p":    ("input",     ("csin_p",  "vinp",  "phi1d")),
    "sample_p":   ("sample",    ("csout_p", "vcmi",  "phi1")),
    "transfer_p": ("transfer",  ("csout_p", "sum_p", "phi2")),
    "dac_p":      ("dac",       ("csin_p",  "dac_p", "phi2d")),
    "refp_p":     ("refp",      ("dac_p",   "vrefp", "dp")),
    "refn_p":     ("refn",      ("dac_p",   "vrefn", "dn")),
    "reset_p":    ("reset_in",  ("sum_p",   "vcmi",  "rst")),
    "input_n":    ("input",     ("csin_n",  "vinn",  "phi1d")),
    "sample_n":   ("sample",    ("csout_n", "vcmi",  "phi1")),
    "transfer_n": ("transfer",  ("csout_n", "sum_n", "phi2")),
    "dac_n":      ("dac",       ("csin_n",  "dac_n", "phi2d")),
    "refp_n":     ("refp",      ("dac_n",   "vrefp", "dn")),
    "refn_n":     ("refn",      ("dac_n",   "vrefn", "dp")),
    "reset_n":    ("reset_in",  ("sum_n",   "vcmi",  "rst")),
    "reset_o":    ("reset_out", ("voutp",   "voutn", "rst")),
}


@pytest.mark.parametrize("name", sorted(BLOCK_SWITCHES))
def test_block_switch_wiring_and_size(name):
    role, nets = BLOCK_SWITCHES[name]
    child, found = switch(build.make("integrator1"), name)
    assert found == nets
    assert child == for_role(role).name


def test_block_has_no_switch_the_plan_lacks():
    names = {name for name, (child, _) in instances(build.make("integrator1")).items()
             if child.startswith("switch_n_")}
    assert names == set(BLOCK_SWITCHES)


def test_block_wires_the_ota_bank_and_cmfb():
    found = instances(build.make("integrator1"))
    assert found["ota"] == ("ota", {"vinp": "sum_p", "vinn": "sum_n", "voutp": "voutn", "voutn": "voutp",
                                    "vcmfb": "vcmfb", "vbref": "vbref", "ibias": "ibias", "vdd": "vdd",
                                    "vss": "vss"})
    assert found["bank"] == ("capbank", {"csin_p": "csin_p", "csout_p": "csout_p", "sum_p": "sum_p",
                                         "out_p": "voutp", "csin_n": "csin_n", "csout_n": "csout_n",
                                         "sum_n": "sum_n", "out_n": "voutn", "vss": "vss"})
    assert found["cmfb"] == ("cmfb_sc", {port: port for port in CMFB_PORTS})


def test_vbref_joins_the_ota_and_the_cmfb_in_the_view():
    view = spice.subcircuits(spice.text(build.make("integrator1"), "test"))
    ports, lines = view["integrator1"]
    assert "vbref" not in ports
    users = [words[0] for _, words in lines if "vbref" in words[1:-1]]
    assert sorted(users) == ["Xcmfb", "Xota"]


def test_block_negative_feedback_each_half():
    """Cint of the p half runs from the OTA's vinp to its voutn, so the loop inverts."""
    found = instances(build.make("integrator1"))
    bank, amp = found["bank"][1], found["ota"][1]
    assert bank["sum_p"] == amp["vinp"] and bank["out_p"] == amp["voutn"]
    assert bank["sum_n"] == amp["vinn"] and bank["out_n"] == amp["voutp"]


def test_block_labels_the_probed_inner_nets():
    labels = {label.net for label in build.make("integrator1").labels}
    assert {"sum_p", "sum_n", "csout_p", "csout_n", "csin_p", "csin_n", "dac_p", "dac_n",
            "vcmfb", "vbref", "ps", "xa", "xb"} <= labels


def test_summing_node_tracks_of_the_two_halves_stand_apart():
    """Between tracks of the two halves' summing nodes and Cs top plates lies a shield."""
    ground = {"csout_p": "p", "sum_p": "p", "csout_n": "n", "sum_n": "n"}
    for order in (integrator.SIGNAL, integrator.UPPER):
        nets = [net for net in order if net in ground or net == "vss"]
        for one, other in zip(nets, nets[1:]):
            if one in ground and other in ground:
                assert ground[one] == ground[other], (one, other)
        for net in ground:
            if net in order:
                index = order.index(net)
                assert {order[index - 1], order[index + 1]} <= set(ground) | {"vss"}


def test_west_bundle_parts_the_halves_with_one_shield():
    west, east = integrator.bundles(build.make("capbank"), 0)
    assert [net for _, net in west] == ["sum_n", "csout_n", "vss", "sum_p", "csout_p"]
    assert [net for _, net in east] == ["csin_p", "vss", "voutp", "vss", "csin_n", "vss", "voutn"]


def test_no_cross_half_summing_neighbours_in_the_switch_row():
    """A summing-node or Cs top-plate riser never stands beside a riser of the other half."""
    risers = []
    for name, role, d, s, g in integrator.SWITCHES:
        risers += [s, d]
    halves = [net[-1] if net.startswith(("sum_", "csout_")) else None for net in risers]
    for one, other, first, second in zip(halves, halves[1:], risers, risers[1:]):
        if one and other:
            assert one == other, (first, second)


def test_block_view_is_hierarchical_with_every_own_cell():
    view = spice.subcircuits(spice.text(build.make("integrator1"), "test"))
    assert {"integrator1", "ota", "capbank", "cmfb_sc"} <= set(view)
    for name in view:
        assert not re.search(r"\bm=", " ".join(" ".join(words) for _, words in view[name][1]))
