# Draws the bias block from the sizes in cells/bias.spice into build/gds/bias.gds.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ROOT, Group, LayoutError, ResistorSlot, Row, ended, run  # noqa: E402


def dummy_resistor(plan, like):
    element = plan.elements[like]
    return ResistorSlot(plan.layout, f"{like} dummy", ["VSS", "VSS"], element.size("w"), element.size("l"),
                        int(element.params.get("b", "0")), 0)


def mirror_row(plan, names, tie, net):
    for name in names:
        element = plan.elements[name]
        if element.nets[3] != net:
            raise LayoutError(f"{name} has its bulk on {element.nets[3]}, not on {net}")
    return Row([Group(ended(plan, names, net), tie, "VDDA" if tie == "ntap" else None)])


def floorplan(plan):
    rows = []

    # NMOS units, diodes and copies A B B A, then the channel-select copy and its switch
    rows.append(mirror_row(plan, ["XMN1", "XMN3", "XMN4", "XMN2", "XMN5"], "ptap", "VSS"))
    rows.append(mirror_row(plan, ["XMS"], "ptap", "VSS"))

    # VOCM divider, the two strings A B B A between dummy strings, and the strap
    strings = [dummy_resistor(plan, "XR1A")]
    strings += [plan.resistor(name) for name in ("XR1A", "XR2A", "XR2B", "XR1B")]
    strings += [dummy_resistor(plan, "XR1B"), plan.resistor("XRS")]
    rows.append(Row([Group(strings, None)]))

    # PMOS diode units in the VDDA well, beside the line and reference decoupling
    pmos = mirror_row(plan, ["XMP1", "XMP2"], "ntap", "VDDA").groups
    rows.append(Row(pmos + [Group([plan.capacitor(name) for name in ("XCN", "XCP", "XCO")], None)]))
    return rows


run("layout/bias.py", ROOT / "cells" / "bias.spice", "bias", floorplan)
