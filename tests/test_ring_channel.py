"""Ring channel planner tests."""

import pytest

from albtile.layout import ring_osc
from albtile.layout.ring_osc import Pin


def slice_pins(net, side, xs):
    return [Pin(net, x, side, ("xslice_" + side, "port"), ("xslice_" + side, "port", number))
            for number, x in enumerate(xs)]


def segments(channel, net):
    return sorted((s.side, s.left, s.right) for s in channel.segments if s.net == net)


def test_split_exits_facing_one_pin_get_a_segment():
    print("slice exits at 10000 and 50000 um/1000, one straight across at 10000")
    pins = slice_pins("enh", "low", [10000, 50000]) + [Pin("enh", 10000, "high", ("xbias", "enh"))]
    channel = ring_osc.plan_channel(pins, 0, 100000, 30000)
    assert segments(channel, "enh") == [("low", 10000, 50000)]


def test_split_exits_alone_on_a_side_get_a_segment():
    print("slice exits on the high side, pins of two blocks on the low side, no straight")
    pins = (slice_pins("vhead", "high", [20000, 60000]) + [Pin("vhead", 5000, "low", ("xhead", "vhead")),
                                                           Pin("vhead", 80000, "low", ("xbias", "vhead"))])
    channel = ring_osc.plan_channel(pins, 0, 100000, 40000)
    sides = {side for side, _, _ in segments(channel, "vhead")}
    assert sides == {"low", "high"}
    high = [s for s in segments(channel, "vhead") if s[0] == "high"][0]
    assert high[1] <= 20000 and high[2] >= 60000


def test_straights_and_the_far_segment_join_split_exits_without_a_second():
    print("both slice exits straight across from the other slice, whose side has a segment to a third block")
    pins = (slice_pins("vctrl", "low", [10000, 70000]) + slice_pins("vctrl", "high", [10000, 70000])
            + [Pin("vctrl", 90000, "high", ("xhead", "vctrl"))])
    channel = ring_osc.plan_channel(pins, 0, 100000, 40000)
    assert segments(channel, "vctrl") == [("high", 10000, 90000)]


def test_mirrored_straights_alone_are_joined():
    print("two slices facing on both exits and nothing else: the halves still need a join")
    pins = slice_pins("sleep", "low", [10000, 70000]) + slice_pins("sleep", "high", [10000, 70000])
    channel = ring_osc.plan_channel(pins, 0, 100000, 40000)
    assert len(segments(channel, "sleep")) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_exits_in_both_orders(order):
    print(f"exits listed in order {order}")
    xs = [15000, 45000] if order == 0 else [45000, 15000]
    pins = slice_pins("eni", "low", xs) + [Pin("eni", 45000, "high", ("xenable", "eni"))]
    channel = ring_osc.plan_channel(pins, 0, 100000, 30000)
    assert segments(channel, "eni") == [("low", 15000, 45000)]
