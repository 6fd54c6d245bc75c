# Draws the comparator from the sizes in cells/comparator.spice into build/gds/comparator.gds.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ROOT, Group, LayoutError, Row, dummy, run_mirrored  # noqa: E402

# INP's half on the left, INN's its mirror image on the right
SIDES = (["INP", "mid_p", "decide_p", "set_n", "set", "QB", "qb_a"],
         ["INN", "mid_n", "decide_n", "reset_n", "reset", "Q", "q_a"])

# Straps from the bottom up. Each pair runs side by side, so that both reach the same height. The
# strobe lines and the tail move as the latch starts to decide, and Q and QB only once it has, so
# the inputs and the pairs inside the latch lie beyond them, between nets that hold still.
STRAPS = ["STROBE", "strobe_n", "tail", "QB", "Q", "INP", "INN", "VSS", "mid_p", "mid_n", "VDDD",
          "decide_p", "decide_n", "RST_N"]


def vddd_group(plan, slots):
    for slot in slots:
        bulk = plan.elements[slot.name].nets[3]
        if bulk != "VDDD":
            raise LayoutError(f"{slot.name} has its bulk on {bulk}, not in the VDDD well")
    return Group(slots, "ntap", "VDDD")


def half(plan):
    rows = []

    # NMOS: NOR pull-downs and buffers outside, the reset and regenerative devices next to the axis
    rows.append(Row([Group([plan.pair(name) for name in
                            ("XMBNB", "XMBNA", "XMB2PN", "XMB1PN", "XMRMP", "XMROP", "XMLNP")], "ptap")]))

    # PMOS: NOR pull-ups, buffers and the regenerative device
    rows.append(Row([vddd_group(plan, [plan.pair(name) for name in ("XMBPB", "XMBPA", "XMB2PP", "XMB1PP", "XMLPP")])]))

    # Input pair, A B B A here and B A A B in the image: common-centroid, a dummy at each end.
    pair = [dummy(plan, "XMINP", "VDDD")]
    pair += [plan.finger(name) for name in ("XMINP", "XMINN", "XMINN", "XMINP")]
    pair += [dummy(plan, "XMINP", "VDDD")]
    rows.append(Row([vddd_group(plan, pair)]))
    return rows


def centre(plan):
    # strobe inverter, tail and latch clear, which have no twin
    return [Group([plan.mos("XMSIN")], "ptap")], [vddd_group(plan, [plan.mos(name) for name in ("XMSIP", "XMTAIL", "XMCLR")])]


run_mirrored("layout/comparator.py", ROOT / "cells" / "comparator.spice", "comparator", half, centre, SIDES, STRAPS)
