# Draws the OTA core from the sizes in cells/ota.spice into build/gds/ota.gds.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ROOT, Group, LayoutError, Row, ended, run  # noqa: E402

# the two sides of the differential path, kept apart on the tracks and spines
SIDES = (["XP", "ZP", "OUTP", "SENP", "SENPM", "INP"], ["XN", "ZN", "OUTN", "SENN", "SENNM", "INN"])


def vdda_group(plan, names):
    for name in names:
        if plan.elements[name].nets[3] != "VDDA":
            raise LayoutError(f"{name} has its bulk on {plan.elements[name].nets[3]}, not in the shared VDDA well")
    return Group(ended(plan, names, "VDDA"), "ntap", "VDDA")


def floorplan(plan):
    rows = []

    # first-stage loads and their CMFB shares
    rows += plan.interdigitated("XM3", "XM4")
    rows += plan.interdigitated("XM3C", "XM4C")

    # second stage, cross-coupled pair and error amplifier diodes, then the bias lines
    rows.append(Row([Group(ended(plan, ["XM5", "XM9", "XM10", "XM6", "XMD1", "XMD2"], "VSS"), "ptap")]))
    rows.append(Row([Group(ended(plan, ["XML3", "XML4", "XMB1", "XMB2"], "VSS"), "ptap"),
                     Group([plan.resistor(name) for name in ("XRZ1", "XRZ2")], None)]))

    # PMOS on VDDA, the tail beside the Miller capacitors
    rows.append(Row([vdda_group(plan, ["XM7", "XM8", "XMB3", "XMB4", "XML1", "XML2"])]))
    rows.append(Row([vdda_group(plan, ["XMT", "XME"]), Group([plan.capacitor(name) for name in ("XCC1", "XCC2")], None)]))

    # input quad, INN INP below INP INN, the error amplifier's pair and the sense capacitors beside it
    rows.append(Row([plan.well("XM2B"), plan.well("XM1B"), plan.well("XME1"), plan.well("XME2")]))
    rows.append(Row([plan.well("XM1A"), plan.well("XM2A"), Group([plan.capacitor(name) for name in ("XCS1", "XCS2")], None)]))

    # sense resistors, each in two halves
    for name in ("XRS1A", "XRS1B", "XRS2A", "XRS2B"):
        rows.append(Row([Group([plan.resistor(name, rotation=3)], None)]))
    return rows


def wells(rows):
    for row in rows:
        for group in row.groups:
            if group.well and group.well != "VDDA":
                width, height = group.well_size
                print(f"n-well of {group.slots[0].name} on {group.well}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


run("layout/ota.py", ROOT / "cells" / "ota.spice", "ota", floorplan, SIDES, wells)
