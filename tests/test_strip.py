"""Track sharing in the device strip"""

import pytest

from cerise_shift.draw import ports
from cerise_shift.primitives.level_shifter import SUPPLIES
from cerise_shift.primitives.mos import hv_mos
from cerise_shift.strip import Strip

NETS = (("A", "B"), ("C", "D"), ("E", "F"))


def inverters(layout, share, first=(), last=()):
    """Three inverters side by side (A to B, C to D and E to F), built as one strip"""
    strip = Strip(layout)
    nmos = hv_mos(layout, "nmos", 1.0, 0.45, 1, tie=False, pins=False)
    pmos = hv_mos(layout, "pmos", 2.0, 0.40, 1, tie=False, pins=False)
    for input_net, output_net in NETS:
        strip.add("nmos", nmos, {"G": input_net, "D": output_net}, rail="S")
        strip.add("pmos", pmos, {"G": input_net, "D": output_net}, rail="S")
    strip.build("inverters", SUPPLIES, list("ABCDEF"), first=first, last=last, share=share)
    return strip


def lanes(strip):
    found = {}
    for net, y in strip.tracks.items():
        found.setdefault(y, []).append(net)
    return [sorted(found[y]) for y in sorted(found)]


def test_one_track_a_net_without_sharing(layout):
    assert lanes(inverters(layout, share=False)) == [["A"], ["B"], ["C"], ["D"], ["E"], ["F"]]


def test_nets_apart_share_a_track(layout):
    # neighbours may both reach into the gap between them, so only A and E, and B and F, share
    assert lanes(inverters(layout, share=True)) == [["A", "E"], ["B", "F"], ["C"], ["D"]]


def test_sharing_keeps_first_and_last_at_the_rows(layout):
    strip = inverters(layout, share=True, first=["F"], last=["A"])

    assert lanes(strip) == [["F"], ["B", "E"], ["C"], ["D"], ["A"]]


@pytest.mark.parametrize("share", [False, True])
def test_ports_on_tracks(layout, share):
    strip = inverters(layout, share)
    cell = layout.cell("inverters")

    # every port is a Metal4 track at its net's height
    for net in "ABCDEF":
        layer_name, found = ports(cell)[net]
        assert layer_name == "Metal4"
        assert found.center().y == pytest.approx(strip.tracks[net])
