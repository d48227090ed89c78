from types import SimpleNamespace

import pytest

from aglay.route import RouteError, Router, Shape, distance


XS = [0.24, 0.42, 0.72, 0.93, 1.2]
YS = [0.42 * k for k in range(9)]


def rails(width):
    return [Shape("Metal1", (0, -150, width, 150), "VSS", "rail"),
            Shape("Metal1", (0, 3210, width, 3510), "VDD", "rail")]


def test_straps_join_through_the_channel(table, shape):
    fixed = rails(1440) + [Shape("Metal1", (800, 620, 1060, 1220), "Y"), Shape("Metal1", (800, 2035, 1060, 2975), "Y")]
    router = Router(1.44, 3.36, fixed, table, shape, XS, YS)
    result = router.run({"Y": [[fixed[2].box], [fixed[3].box]]}, ["Y"])
    assert result.shapes and "Y" in result.landings
    for wire in result.shapes:
        for other in fixed[:2]:
            assert distance(wire.box, other.box) >= 180


def test_wall_makes_net_unroutable(table, shape):
    wall = Shape("Metal1", (0, 1500, 1440, 1860), "B")
    fixed = rails(1440) + [wall, Shape("Metal1", (800, 620, 1060, 1220), "Y"), Shape("Metal1", (800, 2035, 1060, 2975), "Y")]
    router = Router(1.44, 3.36, fixed, table, shape, XS, YS, retries=3)
    with pytest.raises(RouteError, match="net Y cannot be routed on Metal1 after 3 attempts"):
        router.run({"Y": [[fixed[3].box], [fixed[4].box]]}, [])


def test_wire_keeps_spacing_to_other_net(table, shape):
    blocker = Shape("Metal1", (300, 1500, 560, 1860), "A")
    fixed = rails(1440) + [blocker, Shape("Metal1", (800, 620, 1060, 1220), "Y"), Shape("Metal1", (800, 2035, 1060, 2975), "Y")]
    router = Router(1.44, 3.36, fixed, table, shape, XS, YS)
    result = router.run({"Y": [[fixed[3].box], [fixed[4].box]]}, [])
    assert all(distance(wire.box, blocker.box) >= 180 for wire in result.shapes)


def test_wire_just_inside_spacing_is_refused(table, shape):
    router = Router(1.44, 3.36, [], table, shape, XS, YS)
    other = [Shape("Metal1", (0, 0, 100, 100), "B")]
    assert not router.clear((100 + 179, 0, 500, 100), "A", other)
    assert router.clear((100 + 180, 0, 500, 100), "A", other)


def test_side_keep_out(table, shape):
    router = Router(1.44, 3.36, [], table, shape, XS, YS)
    assert not router.clear((89, 1000, 300, 1160), "A", [])
    assert router.clear((90, 1000, 300, 1160), "A", [])
    assert not router.clear((1000, 1000, 1351, 1160), "A", [])


def test_terminal_off_grid_is_an_error(table, shape):
    fixed = rails(1440) + [Shape("Metal1", (600, 600, 650, 650), "Y"), Shape("Metal1", (800, 2035, 1060, 2975), "Y")]
    router = Router(1.44, 3.36, fixed, table, shape, XS, YS)
    with pytest.raises(RouteError, match="no grid node"):
        router.run({"Y": [[fixed[2].box], [fixed[3].box]]}, [])


@pytest.mark.parametrize("tracks", [[0.72, 1.2], [1.2, 0.72]])
def test_landing_takes_the_cheaper_track_in_either_order(table, shape, tracks):
    # the pin's metal holds no landing, so one is reached by a wire: 0.48 um to x = 0.72, 0.96 um to x = 1.2
    offered = SimpleNamespace(m2_tracks=lambda width: tracks, pin_ys=lambda: [1.68])
    pin = Shape("Metal1", (160, 1600, 320, 1760), "A")
    router = Router(1.44, 3.36, [pin], table, offered, [0.24, 0.72, 1.2], YS)
    box, wires = router.land("A", [pin])
    assert (box[0] + box[2]) // 2 == 720
    assert wires and max(wire.box[2] for wire in wires) < 1200
