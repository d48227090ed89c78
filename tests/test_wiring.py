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
        assert area(edge.shapes[0][1]) >= table["M2.d"] * NM * NM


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
