import klayout.db as db
import pytest

from aglay.route import NM, RouteError
from aglay.wiring import Terminal, Wiring

WIDTH, HEIGHT = 1920, 3360


@pytest.fixture
def wiring(table, shape):
    return Wiring(WIDTH, HEIGHT, shape, table)


def rails():
    return [Terminal("VSS", [(0, -150, WIDTH, 150)], "rail"), Terminal("VDD", [(0, 3210, WIDTH, 3510)], "rail")]


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def test_metal1_keeps_half_m1b_from_the_sides(wiring, table):
    graph = wiring.graph([100, 170, 175, 600, 1745, 1750, 1800], {})
    margin = table["M1.b"] / 2 * NM
    for edge in graph.edges:
        for layer, box in edge.shapes:
            if layer == "Metal1":
                assert box[0] >= margin and box[2] <= WIDTH - margin
    xs = {node[1] for node in graph.nodes if node[0] == "Metal1"}
    assert 170 in xs and 1750 in xs and 100 not in xs and 1800 not in xs


def test_via_and_metal2_pieces_meet_their_areas(wiring, table):
    graph = wiring.graph([600], {})
    vias = [edge for edge in graph.edges if edge.layer == "Via1"]
    metal2 = [edge for edge in graph.edges if edge.layer == "Metal2"]
    assert vias and metal2
    for edge in vias:
        foot = dict(edge.shapes)["Metal1"]
        assert area(foot) >= table["M1.d"] * NM * NM
    for edge in metal2:
        assert area(dict(edge.shapes)["Metal2"]) >= table["M2.d"] * NM * NM


def test_column_pair_joins_with_one_pin_landing(wiring):
    # an inverter's output: N and P contacts at x = 465 and one pin
    terminals = rails() + [Terminal("Y", [(385, 710, 545, 970)], "contact"),
                           Terminal("Y", [(385, 2390, 545, 2650)], "contact")]
    wired = wiring.run(terminals, ["Y"], [465], {465: {840, 2520}})
    assert list(wired.landings) == ["Y"]
    # by hand: 1.68 um up the column from 0.84 to 2.52, and 0.225 um across to the track at x = 0.24
    assert wired.router == "negotiated" and wired.wire == {"Metal1": 1.905, "Metal2": 0.0}
    landings = [shape for shape in wired.shapes if shape.kind == "landing"]
    assert len(landings) == 1


def test_terminal_without_a_node_names_its_net(wiring):
    terminals = rails() + [Terminal("Y", [(385, 710, 500, 970)], "contact"),
                           Terminal("Y", [(385, 2390, 545, 2650)], "contact")]
    with pytest.raises(RouteError, match="net Y: a contact"):
        wiring.run(terminals, [], [465], {465: {840, 2520}})


def test_pin_without_metal_is_an_error(wiring):
    with pytest.raises(RouteError, match="pin A reaches no device"):
        wiring.run(rails(), ["A"], [465], {})


# a pin's landings are alternatives, never a path

def line_graph():
    from aglay.route import Edge, Graph

    def wire(a, b):
        return Edge(("Metal1", a, 0), ("Metal1", b, 0), float(b - a), (("Metal1", (a - 80, -80, b + 80, 80)),), "Metal1", b - a)

    def leaf(x):
        return Edge(("Metal1", x, 0), ("pin Y", x, 0), 0.0, (("Metal1", (x - 80, -80, x + 80, 80)),), "landing")

    return Graph([wire(0, 1000), wire(1000, 2000), leaf(0), leaf(2000)], {"Metal1": 180})


@pytest.mark.parametrize("solver", ["negotiate", "exact"])
def test_landing_group_is_not_a_short_cut(solver):
    from aglay import route

    graph = line_graph()
    net = route.Net("Y", [[("Metal1", 0, 0)], [("Metal1", 2000, 0)], [("pin Y", 0, 0), ("pin Y", 2000, 0)]],
                    choice=frozenset([2]))
    if solver == "negotiate":
        routing, _ = route.negotiate(graph, [net], 4)
    else:
        routing = route.exact(graph, [net])
    wires = {graph.edges[index].length for index in routing.edges["Y"] if graph.edges[index].layer == "Metal1"}
    landings = [index for index in routing.edges["Y"] if graph.edges[index].layer == "landing"]
    assert wires == {1000} and len([i for i in routing.edges["Y"] if graph.edges[i].layer == "Metal1"]) == 2
    assert len(landings) == 1


# horizontal Metal2 hops

class Changed:
    # the kit's rule table with some values replaced
    def __init__(self, table, values):
        self.table = table
        self.values = values

    def __getitem__(self, name):
        return self.values[name] if name in self.values else self.table[name]

    @property
    def grid(self):
        return self.table.grid


def hops(graph):
    return [edge for edge in graph.edges if edge.layer == "Metal2" and edge.a[2] == edge.b[2]]


def test_hops_span_one_or_two_pitches_on_every_pin_track(table, shape):
    found = hops(Wiring(2880, HEIGHT, shape, table).graph([600], {}))
    pitch = round(shape.m2_pitch * NM)
    assert {edge.length for edge in found} == {pitch, 2 * pitch}
    assert {edge.a[2] for edge in found} == {round(y * NM) for y in shape.pin_ys()}

    # hops join Metal2 nodes, where a Via1 or the vertical Metal2 may meet them
    assert all(edge.a[0] == edge.b[0] == "Metal2" for edge in found)
    assert all([layer for layer, _ in edge.shapes] == ["Metal2"] for edge in found)


@pytest.mark.parametrize("endcap, kept", [(0.04, True), (0.045, False)])
def test_hop_end_keeps_half_mnb_from_the_sides(table, shape, endcap, kept):
    # M2.c1 of 0.04 um puts the end of a hop from x = 0.24 um exactly Mn.b/2 from the side, 0.045 um one step inside
    wiring = Wiring(WIDTH, HEIGHT, shape, Changed(table, {"M2.c1": endcap}))
    limit = table["Mn.b"] / 2 * NM
    found = hops(wiring.graph([600], {}))
    ends = {(edge.a[1], edge.b[1]) for edge in found}
    assert ((240, 720) in ends) == kept and ((240, 1200) in ends) == kept
    assert ((1200, 1680) in ends) == kept and ((720, 1680) in ends) == kept
    assert (720, 1200) in ends
    for edge in found:
        bar = dict(edge.shapes)["Metal2"]
        assert bar[0] >= limit and bar[2] <= WIDTH - limit
    if kept:
        assert min(dict(edge.shapes)["Metal2"][0] for edge in found) == limit


@pytest.mark.parametrize("minimum, end", [(None, 145), (0.16, 160), (0.155, 150)])
def test_hop_meets_m2d_and_its_line_end(table, shape, minimum, end):
    # the end is the larger of the Via1 line-end enclosure (0.145 um) and what M2.d asks of a one-pitch hop
    rules = table if minimum is None else Changed(table, {"M2.d": minimum})
    wiring = Wiring(WIDTH, HEIGHT, shape, rules)
    area_needed = rules["M2.d"] * NM * NM
    assert wiring.hop_end == end
    for edge in hops(wiring.graph([600], {})):
        bar = dict(edge.shapes)["Metal2"]
        assert area(bar) >= area_needed
        assert bar[0] % 5 == 0 and bar[2] % 5 == 0
        if minimum is not None and edge.length == 480:
            # one grid step shorter at each end would fall under M2.d
            assert area((bar[0] + 5, bar[1], bar[2] - 5, bar[3])) < area_needed


@pytest.mark.parametrize("spans, passes", [((1, 2), True), ((2,), True), ((1,), True), ((), False)])
def test_only_metal2_across_two_pitches_passes_a_strap(table, shape, spans, passes):
    # straps at the site centre x = 1.2 um run from VSS up past track 4 and from VDD down past track 5, so no Metal1
    # passes them and no Via1 fits on the strap; Metal2 must run from 0.72 to 1.68 um, as one two-pitch hop or as
    # two one-pitch hops that meet above the strap without a Via1
    width = 2400
    wiring = Wiring(width, HEIGHT, shape, table)
    wiring.hops = spans
    terminals = [Terminal("VSS", [(0, -150, width, 150), (1120, 0, 1280, 1760)], "rail"),
                 Terminal("VDD", [(0, 3210, width, 3510), (1120, 2020, 1280, 3360)], "rail"),
                 Terminal("A", [(385, 1970, 545, 2230)], "contact"),
                 Terminal("A", [(1855, 1970, 2015, 2230)], "contact")]
    specials = {465: {2100}, 1935: {2100}}
    if not passes:
        with pytest.raises(RouteError, match="net A cannot be routed"):
            wiring.run(terminals, [], [465, 1935, 1200], specials)
        return
    wired = wiring.run(terminals, [], [465, 1935, 1200], specials)
    metal2 = db.Region([db.Box(*shape.box) for shape in wired.shapes if shape.layer == "Metal2"]).merged()
    cuts = sorted((shape.box[0] + shape.box[2]) // 2 for shape in wired.shapes if shape.layer == "Via1")
    assert wired.router == "negotiated" and wired.wire["Metal2"] == 0.96
    assert cuts == [720, 1680]
    assert metal2.bbox().left == 720 - wiring.hop_end and metal2.bbox().right == 1680 + wiring.hop_end


# pin columns

def test_guards_name_the_metal2_on_each_side_of_a_landing(table, shape):
    graph = Wiring(2880, HEIGHT, shape, table).graph([600], {}, ["A"])
    landing = graph.edges.index(next(edge for edge in graph.edges if edge.layer == "landing" and edge.a == ("Metal1", 1200, 840)))
    _, up, down = next(guard for guard in graph.guards if guard[0] == landing)
    vertical = graph.edges.index(next(edge for edge in graph.edges
                                      if edge.a == ("Metal2", 1200, 1680) and edge.b == ("Metal2", 1200, 2100)))
    hop = graph.edges.index(next(edge for edge in hops(graph) if edge.a == ("Metal2", 720, 2520) and edge.b[1] == 1680))
    assert vertical in up and vertical not in down
    assert hop in up and hop not in down
    assert up & down


PAD = (575, 1575, 865, 1785)       # a landing at x = 0.72 um on track 4
ABOVE = (620, 2300, 820, 3020)
BELOW = (620, 340, 820, 1060)


@pytest.mark.parametrize("boxes, closed", [([ABOVE], False), ([BELOW], False), ([ABOVE, BELOW], True), ([], False)])
def test_pin_column_open_above_or_below(wiring, boxes, closed):
    problems = wiring.column_problems({"A": PAD}, boxes)
    assert bool(problems) == closed
    if closed:
        assert problems[0].startswith("pin A:")


@pytest.mark.parametrize("left, closed", [(1030, False), (1025, True)])
def test_pin_column_keeps_mnb_beside_it(wiring, left, closed):
    # the column is 0.20 um wide about x = 0.72 um; a piece beside it 0.21 um away (Mn.b) leaves it open
    beside = (left, 2300, left + 200, 3020)
    assert bool(wiring.column_problems({"A": PAD}, [BELOW, beside])) == closed


# Via1 inside a gate pad

# a 0.30 um pad about x = 0.71 um: the site centre at 0.72 um holds a Via1 with its endcaps along y, not along x
GATE = (560, 1530, 860, 1830)


@pytest.mark.parametrize("cover, expected", [
    (GATE, (615, 1535, 825, 1825)),
    ((560, 1530, 865, 1830), (575, 1575, 865, 1785)),
    ((560, 1530, 860, 1825), None),
    ((565, 1535, 860, 1830), None),
    ((615, 1535, 915, 1835), (615, 1535, 825, 1825)),
    ((620, 1535, 920, 1835), None),
])
def test_via_inside_a_terminal_takes_only_its_enclosure(wiring, cover, expected):
    # 0.30 by 0.30 um is exactly M1.d; a pad one grid step smaller, or one step off the enclosure, leaves the full foot
    full = (575, 1520, 865, 1840)
    assert wiring.foot(720, 1680, [cover]) == (expected or full)
    assert wiring.foot(720, 1680, []) == full


def test_walled_pad_leaves_through_its_own_via(table, shape):
    # pads of B and C M1.b to either side and contacts of D and E above and below leave A's pad only the Via1 at
    # x = 0.72 um
    width = 2880
    terminals = [Terminal("VSS", [(0, -150, width, 150)], "rail"), Terminal("VDD", [(0, 3210, width, 3510)], "rail"),
                 Terminal("A", [GATE], "gate pad"), Terminal("A", [(2080, 2390, 2240, 2650)], "contact"),
                 Terminal("B", [(1040, 1530, 1340, 1830)], "gate pad"), Terminal("C", [(80, 1530, 380, 1830)], "gate pad"),
                 Terminal("D", [(560, 1060, 860, 1220)], "contact"), Terminal("E", [(560, 2140, 860, 2300)], "contact")]
    wiring = Wiring(width, HEIGHT, shape, table)
    wired = wiring.run(terminals, [], [710, 2160], {710: {1140, 2220}, 2160: {2520}})
    drawn = {(piece.layer, piece.box) for piece in wired.shapes}
    assert ("Via1", (625, 1585, 815, 1775)) in drawn and ("Metal1", (615, 1535, 825, 1825)) in drawn
