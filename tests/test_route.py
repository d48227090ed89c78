import random

import pytest

from aglay.route import (GROWTH, HISTORY, PRESENT, Edge, Graph, Net, RouteError, Unsettled, distance, exact, negotiate,
                         route)


SPACING = {"Metal1": 180, "Metal2": 210, "Via1": 220}


def node(x, y, tag="Metal1"):
    return (tag, x, y)


def wire(a, b, cost=None, half=80):
    box = (min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)
    length = abs(a[0] - b[0]) + abs(a[1] - b[1])
    return Edge(node(*a), node(*b), length if cost is None else cost, (("Metal1", box),), "Metal1", length)


def path(points, cost=None):
    return [wire(a, b, cost) for a, b in zip(points, points[1:])]


def brute_conflicts(edges, spacing, number):
    one, row = edges[number], []
    for j, other in enumerate(edges):
        shared = {one.a, one.b} & {other.a, other.b}
        close = any(la == lb and la in spacing and distance(ba, bb) < spacing[la]
                    for la, ba in one.shapes for lb, bb in other.shapes)
        if j != number and (shared or close):
            row.append(j)
    return row


def random_edges(count, seed, shapes=5, columns=60, rows=12):
    chance = random.Random(seed)
    layers = ["Metal1", "Metal2", "Via1", "Activ"]
    edges = []
    for _ in range(count):
        x, y = chance.randrange(columns) * 400, chance.randrange(rows) * 400
        a = node(x, y, chance.choice(["Metal1", "Metal2"]))
        b = node(x + 400 * chance.choice([0, 1]), y + 400, chance.choice(["Metal1", "Metal2"]))
        boxes = []
        for _ in range(shapes):
            left, bottom = x + chance.randrange(-200, 400), y + chance.randrange(-200, 400)
            boxes.append((chance.choice(layers), (left, bottom, left + chance.randrange(0, 600), bottom + chance.randrange(0, 600))))
        edges.append(Edge(a, b, chance.randrange(1, 10), tuple(boxes), "Metal1", 400))
    return edges


def used_points(graph, edges):
    return {point[1:] for number in edges for point in (graph.edges[number].a, graph.edges[number].b)}


# unroutable nets

@pytest.mark.parametrize("case", ["apart", "blocked"])
def test_net_that_cannot_join_is_named(case):
    edges = path([(0, 0), (400, 0), (800, 0)]) + path([(0, 800), (400, 800)])
    graph = Graph(edges, SPACING)
    if case == "apart":
        net = Net("Y", [[node(0, 0)], [node(400, 800)]])
    else:
        net = Net("Y", [[node(0, 0)], [node(800, 0)]], frozenset({1}))
    with pytest.raises(RouteError, match=r"^net Y cannot be routed: group 1 \(node \('Metal1', (400|800), (800|0)\)\)"):
        route(graph, [net])


# iteration limit

def detour_case():
    # A's straight wire runs 40 nm from B's only wire, so A must learn to take the 1600 nm detour
    straight = path([(0, 400), (800, 400)])
    detour = path([(0, 400), (0, 800), (800, 800), (800, 400)])
    lone = path([(400, -400), (400, 200)])
    graph = Graph(straight + detour + lone, SPACING)
    nets = [Net("A", [[node(0, 400)], [node(800, 400)]]), Net("B", [[node(400, -400)], [node(400, 200)]])]
    return graph, nets


def test_negotiation_finishes_at_its_limit():
    graph, nets = detour_case()
    routing, pairs = negotiate(graph, nets, 2)
    assert routing.router == "negotiated" and routing.iterations == 2 and pairs == []
    assert routing.edges == {"A": frozenset({1, 2, 3}), "B": frozenset({4})}


def test_negotiation_one_short_goes_to_cp_sat():
    graph, nets = detour_case()
    assert negotiate(graph, nets, 1) == (None, [("A", "B")])
    routing = route(graph, nets, iterations=1)
    assert routing.router == "cp-sat" and routing.iterations == 1
    assert routing.edges == {"A": frozenset({1, 2, 3}), "B": frozenset({4})}


# least cost

@pytest.mark.parametrize("router", ["negotiated", "cp-sat"])
@pytest.mark.parametrize("upper, lower", [(3, 5), (5, 3)])
def test_cheaper_side_is_taken(router, upper, lower):
    edges = path([(0, 0), (0, 400), (800, 400), (800, 0)], upper) + path([(0, 0), (0, -400), (800, -400), (800, 0)], lower)
    graph = Graph(edges, SPACING)
    nets = [Net("Y", [[node(0, 0)], [node(800, 0)]])]
    routing = route(graph, nets) if router == "negotiated" else exact(graph, nets)
    assert routing.router == router
    assert routing.edges["Y"] == frozenset({0, 1, 2} if upper < lower else {3, 4, 5})


# exact model limits

def test_crossing_on_one_layer_is_infeasible():
    edges = path([(0, 400), (400, 400), (800, 400)]) + path([(400, 0), (400, 400), (400, 800)])
    graph = Graph(edges, SPACING)
    nets = [Net("A", [[node(0, 400)], [node(800, 400)]]), Net("B", [[node(400, 0)], [node(400, 800)]])]
    with pytest.raises(RouteError, match="^nets A, B cannot be routed together: the exact model is infeasible"):
        exact(graph, nets)


def test_undecided_model_stops_with_its_nets(monkeypatch):
    # CP-SAT settles these small models in presolve, so the solver's answer is replaced by UNKNOWN
    from aglay import route as module

    graph = Graph(path([(0, 0), (400, 0), (800, 0)]) + path([(0, 800), (400, 800), (800, 800)]), SPACING)
    nets = [Net("A", [[node(0, 0)], [node(800, 0)]]), Net("B", [[node(0, 800)], [node(800, 800)]])]
    assert exact(graph, nets, branches=10).router == "cp-sat"
    monkeypatch.setattr(module.cp_model.CpSolver, "Solve", lambda self, model: module.cp_model.UNKNOWN)
    monkeypatch.setattr(module.cp_model.CpSolver, "NumConflicts", lambda self: 10)
    with pytest.raises(RouteError, match="^nets A, B cannot be routed together: the exact model is undecided after 10 branches") as raised:
        exact(graph, nets, branches=10)
    assert raised.value.effort == "10 solver conflicts"


# blocking by fixed metal

def test_fixed_metal_blocks_other_nets_below_spacing():
    # blocked["A"] holds the edges near every fixed net but A, and a net with no fixed metal gets them all
    graph = Graph([wire((0, 0), (400, 0)), wire((0, 1000), (400, 1000))], SPACING)
    fixed = [("B", "Metal1", (0, 80 + 179, 400, 500)), ("B", "Metal1", (0, 1080 + 180, 400, 1500)),
             ("B", "Metal2", (0, 0, 400, 1000))]
    blocked = graph.blocked(fixed)
    assert blocked["A"] == frozenset({0})
    assert blocked["B"] == frozenset()
    assert blocked["C"] == frozenset({0})


# conflicts

def test_edges_sharing_a_node_conflict():
    graph = Graph(path([(0, 0), (400, 0), (800, 0), (1200, 0)]), SPACING)
    assert graph.conflicts == [[1], [0, 2], [1]]


def test_conflicts_match_brute_force():
    edges = random_edges(150, seed=7)
    assert Graph(edges, SPACING).conflicts == [brute_conflicts(edges, SPACING, k) for k in range(len(edges))]


def test_large_graph_conflicts_match_brute_force():
    edges = random_edges(3000, seed=11)
    graph = Graph(edges, SPACING)
    for number in (0, 1234, 2999):
        assert graph.conflicts[number] == brute_conflicts(edges, SPACING, number)


# garbled input

def test_negative_spacing_is_refused():
    with pytest.raises(RouteError, match="spacing for Via1 is negative"):
        Graph(path([(0, 0), (400, 0)]), {"Metal1": 180, "Via1": -1})


def test_group_off_the_graph_is_refused():
    graph = Graph(path([(0, 0), (400, 0)]), SPACING)
    with pytest.raises(RouteError, match=r"net Y: node \('Metal2', 0, 0\) of group 1 is not in the graph"):
        negotiate(graph, [Net("Y", [[node(0, 0)], [node(0, 0, "Metal2")]])], 5)


# pin column guards

def guarded_case(upper, lower, spare=True, guarded=True):
    # B runs s-m-t on u and d unless the guard on Y's landing sends it over w (keeping d free) or v (keeping u free)
    s, m, t = (0, 0), (1000, 0), (2000, 0)
    edges = [wire(s, m, 1), wire(m, t, 1)]
    if spare:
        edges += [wire(s, m, lower), wire(m, t, upper)]
    edges.append(Edge(node(0, 10000), node(0, 10000, "pin Y"), 0.0, (("Metal1", (-80, 9920, 80, 10080)),), "landing"))
    landing = len(edges) - 1
    guards = [(landing, {0}, {1})] if guarded else []
    graph = Graph(edges, SPACING, guards)
    nets = [Net("B", [[node(*s)], [node(*t)]]),
            Net("Y", [[node(0, 10000)], [node(0, 10000, "pin Y")]], choice=frozenset([1]))]
    return graph, nets


@pytest.mark.parametrize("router", ["negotiated", "cp-sat"])
@pytest.mark.parametrize("upper, lower, expected", [(3, 5, {0, 3}), (5, 3, {2, 1})])
def test_guard_keeps_one_side_of_a_used_landing_clear(router, upper, lower, expected):
    graph, nets = guarded_case(upper, lower)
    routing = route(graph, nets) if router == "negotiated" else exact(graph, nets)
    assert routing.router == router
    assert routing.edges["B"] == frozenset(expected)
    assert routing.edges["Y"] == frozenset({4})


@pytest.mark.parametrize("router", ["negotiated", "cp-sat"])
def test_unguarded_landing_lets_both_sides_fill(router):
    graph, nets = guarded_case(3, 5, guarded=False)
    routing = route(graph, nets) if router == "negotiated" else exact(graph, nets)
    assert routing.edges["B"] == frozenset({0, 1})


def test_guard_that_cannot_hold_stops_both_routers():
    graph, nets = guarded_case(3, 5, spare=False)
    assert negotiate(graph, nets, 40)[0] is None
    with pytest.raises(RouteError, match="^nets B, Y cannot be routed together: the exact model is infeasible"):
        route(graph, nets)


def test_guard_on_a_missing_edge_is_refused():
    edges = path([(0, 0), (400, 0)])
    with pytest.raises(RouteError, match="guard 0: edge 3 is not in the graph"):
        Graph(edges, SPACING, [(0, {3}, set())])


def test_landing_closed_by_its_own_net_moves_along_the_tree():
    # Y's only wire s-m-t closes the column of its landing at s on both sides; the landing at t stays open
    s, m, t = (0, 0), (1000, 0), (2000, 0)
    edges = [wire(s, m, 1), wire(m, t, 1),
             Edge(node(*s), node(*s, "pin Y"), 0.0, (("Metal1", (-80, -80, 80, 80)),), "landing"),
             Edge(node(*t), node(*t, "pin Y"), 0.0, (("Metal1", (1920, -80, 2080, 80)),), "landing")]
    graph = Graph(edges, SPACING, [(2, {0}, {1}), (3, set(), set())])
    nets = [Net("Y", [[node(*s)], [node(*t)], [node(*s, "pin Y"), node(*t, "pin Y")]], choice=frozenset([2]))]
    routing = route(graph, nets)
    assert routing.router == "negotiated"
    assert routing.edges["Y"] == frozenset({0, 1, 3})


def test_landing_barred_by_fixed_metal_is_not_a_move():
    # as above, but fixed metal of another net bars the landing at t, so the one at s stays and nothing settles
    s, m, t = (0, 0), (1000, 0), (2000, 0)
    edges = [wire(s, m, 1), wire(m, t, 1),
             Edge(node(*s), node(*s, "pin Y"), 0.0, (("Metal1", (-80, -80, 80, 80)),), "landing"),
             Edge(node(*t), node(*t, "pin Y"), 0.0, (("Metal1", (1920, -80, 2080, 200)),), "landing")]
    graph = Graph(edges, SPACING, [(2, {0}, {1}), (3, set(), set())])
    barred = graph.blocked([("A", "Metal1", (1920, 300, 2080, 400))])["Y"]
    assert barred == frozenset({3})
    nets = [Net("Y", [[node(*s)], [node(*t)], [node(*s, "pin Y"), node(*t, "pin Y")]], barred, frozenset([2]))]
    routing, pairs = negotiate(graph, nets, 5)
    assert routing is None and pairs == [("Y", "Y")]
    with pytest.raises(RouteError, match="^net Y cannot be routed together: the exact model is infeasible"):
        route(graph, nets)


def test_negotiation_alone_names_the_nets_left_in_conflict():
    graph, nets = guarded_case(3, 5, spare=False)
    with pytest.raises(Unsettled, match="^nets B, Y still in conflict after negotiation$") as raised:
        route(graph, nets, exact_model=False)
    assert raised.value.effort == "40 iterations"


# guard prices in negotiation

def side_price_case(detour):
    # C holds the first side of Y's guard, so B's direct wire (cost 20) would close the second. B's detour over
    # y = 7000 has three edges of cost detour
    c0 = wire((0, 0), (1000, 0), 10)
    s, t = (0, 5000), (1000, 5000)
    edges = [c0, wire(s, t, 20)] + path([s, (0, 7000), (1000, 7000), t], detour)
    edges.append(Edge(node(0, 10000), node(0, 10000, "pin Y"), 0.0, (("Metal1", (-80, 9920, 80, 10080)),), "landing"))
    graph = Graph(edges, SPACING, [(5, {0}, {1})])
    nets = [Net("C", [[node(0, 0)], [node(1000, 0)]]),
            Net("Y", [[node(0, 10000)], [node(0, 10000, "pin Y")]], choice=frozenset([1])),
            Net("B", [[node(*s)], [node(*t)]])]
    return graph, nets


@pytest.mark.parametrize("detour, settled", [(9.5, True), (10.5, False)])
def test_wire_that_would_close_a_used_landing_is_priced_up(detour, settled):
    # with Y landed and C on one side, B's direct wire prices at 20 (1 + PRESENT) in the first iteration
    assert (3 * detour < 20 * (1 + PRESENT)) == settled
    graph, nets = side_price_case(detour)
    routing, pairs = negotiate(graph, nets, 1)
    if settled:
        assert pairs == [] and routing.iterations == 1
        assert routing.edges["B"] == frozenset({2, 3, 4})
    else:
        assert routing is None and pairs == [("C", "Y"), ("Y", "B")]


def landing_price_case(detour):
    # Y lands at a at no cost, or at u past a wire of cost detour. B and C close a's column on both sides
    a, u = (0, 10000), (3000, 10000)
    edges = [wire((0, 0), (1000, 0), 1000), wire((0, 5000), (1000, 5000), 1000), wire(a, u, detour),
             Edge(node(*a), node(*a, "pin Y"), 0.0, (("Metal1", (-80, 9920, 80, 10080)),), "landing"),
             Edge(node(*u), node(*u, "pin Y"), 0.0, (("Metal1", (2920, 9920, 3080, 10080)),), "landing")]
    graph = Graph(edges, SPACING, [(3, {0}, {1})])
    nets = [Net("Y", [[node(*a)], [node(*a, "pin Y"), node(*u, "pin Y")]], choice=frozenset([1])),
            Net("B", [[node(0, 5000)], [node(1000, 5000)]]),
            Net("C", [[node(0, 0)], [node(1000, 0)]])]
    return graph, nets


@pytest.mark.parametrize("detour, settled", [(400, True), (450, False)])
def test_closed_landing_is_priced_up_once_it_has_a_history(detour, settled):
    # after the first iteration the closed landing carries HISTORY times the mean edge cost, and in the second
    # it prices at (1 + PRESENT GROWTH) times that; the detour to u is taken only below that price
    step = HISTORY * (2000 + detour) / 3
    assert step < detour
    assert (detour < step * (1 + PRESENT * GROWTH)) == settled
    graph, nets = landing_price_case(detour)
    routing, pairs = negotiate(graph, nets, 2)
    if settled:
        assert pairs == [] and routing.iterations == 2
        assert routing.edges["Y"] == frozenset({2, 4})
    else:
        assert routing is None and pairs == [("Y", "B"), ("Y", "C")]


# landing moves

def own_column_case(first, second, near=False):
    # Y's wire s-m-t runs past its landings at s and t. The guard of s has the given sides and t is open.
    # Negotiation lands at s first. Moves are tried in edge order, so t is numbered ahead of s to be tried before
    # s meets itself. With near set, A runs within Metal1 spacing of the landing at t
    s, m, t = (0, 0), (1000, 0), (2000, 0)
    edges = [wire(s, m, 1), wire(m, t, 1),
             Edge(node(*t), node(*t, "pin Y"), 0.0, (("Metal1", (1920, -80, 2080, 600)),), "landing"),
             Edge(node(*s), node(*s, "pin Y"), 0.0, (("Metal1", (-80, -80, 80, 80)),), "landing")]
    nets = [Net("Y", [[node(*s)], [node(*t)], [node(*s, "pin Y"), node(*t, "pin Y")]], choice=frozenset([2]))]
    if near:
        edges.append(wire((1500, 780), (2500, 780), 1))
        nets.append(Net("A", [[node(1500, 780)], [node(2500, 780)]]))
    return Graph(edges, SPACING, [(3, first, second), (2, set(), set())]), nets


@pytest.mark.parametrize("first, second, moved", [({0}, {1}, True), ({0}, set(), False), (set(), {1}, False)],
                         ids=["both", "first", "second"])
def test_landing_moves_only_when_its_column_is_closed_on_both_sides(first, second, moved):
    graph, nets = own_column_case(first, second)
    routing, pairs = negotiate(graph, nets, 1)
    assert pairs == [] and routing.iterations == 1
    assert routing.edges["Y"] == frozenset({0, 1, 2 if moved else 3})


def test_landing_does_not_move_beside_another_net():
    # the open landing at t lies 100 nm from A's wire, so Y keeps its closed landing and the conflict stays its own
    graph, nets = own_column_case({0}, {1}, near=True)
    assert graph.conflicts[2] == [1, 4]
    routing, pairs = negotiate(graph, nets, 1)
    assert routing is None and pairs == [("Y", "Y")]


def test_landing_does_not_move_off_the_tree():
    # the landing at u is open but joins Y's tree only through the wire t-u. Negotiation joins the pin at s
    # before it reaches t and keeps that closed landing, so only the exact model finds u
    s, m, t, u = (0, 0), (1000, 0), (2000, 0), (2000, 2000)
    edges = [wire(s, m, 1), wire(m, t, 1),
             Edge(node(*s), node(*s, "pin Y"), 0.0, (("Metal1", (-80, -80, 80, 80)),), "landing"),
             Edge(node(*u), node(*u, "pin Y"), 0.0, (("Metal1", (1920, 1920, 2080, 2080)),), "landing"),
             wire(t, u, 1)]
    graph = Graph(edges, SPACING, [(2, {0}, {1}), (3, set(), set())])
    nets = [Net("Y", [[node(*s)], [node(*t)], [node(*s, "pin Y"), node(*u, "pin Y")]], choice=frozenset([2]))]
    routing, pairs = negotiate(graph, nets, 5)
    assert routing is None and pairs == [("Y", "Y")]
    routing = route(graph, nets, iterations=5)
    assert routing.router == "cp-sat"
    assert routing.edges["Y"] == frozenset({0, 1, 3, 4})
