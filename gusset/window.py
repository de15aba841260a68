"""Exact CP-SAT model of one routing window around the router's clashes, with every edge outside it fixed."""

from ortools.sat.python import cp_model

from .route import LAYERS, Joins, check_tree, touches_metal1_needed

WINDOW_MARGIN_STEPS = 120    # 0.6 um around the clashing edges
CUT_ROUNDS = 20              # solves after the first when check_tree refuses a solution
COST_SCALE = 10              # edge costs are multiples of 0.1, CP-SAT wants integers

SOLVED = ("OPTIMAL", "FEASIBLE")


def solve_window(graph, router, limit, margin=WINDOW_MARGIN_STEPS, seed=1):
    """Route the nets of one window exactly. The dict returned has status, window, nets, conflicts,
    deterministic_time and cuts, with trees when solved and a note when cuts of refused trees decided it."""
    clashes = router.clashes()
    conflicts = sorted({index for pair in clashes for index in pair})
    unrouted = [net for net in graph.nets if not router.trees[net]]
    window = _window(graph, router, conflicts, unrouted, margin)
    inside = [index for index, edge in enumerate(graph.edges)
              if all(_within(box, window) for _, box in edge.shapes)]
    inside_set = set(inside)
    clashing = set(conflicts)
    nets = sorted(set(unrouted) | {net for net in graph.nets
                                   if any(index in inside_set or index in clashing for index in router.trees[net])})

    # fixed edges and their owners
    fixed = {net: sorted(index for index in router.trees[net] if index not in inside_set) for net in graph.nets}
    owners = {}
    for net in graph.nets:
        for index in fixed[net]:
            owners.setdefault(index, set()).add(net)

    # one label per inside edge and window net
    model = cp_model.CpModel()
    choose = {}
    for index in inside:
        rivals = set()
        for other in graph.conflicts[index]:
            rivals |= owners.get(other, set())
        for net in nets:
            if graph.usable(index, net) and rivals <= {net}:
                choose[index, net] = model.new_bool_var(f"edge{index}_{net}")

    # different nets on conflicting edges, one net label for each clique of them
    labels = {}
    for (index, net), var in choose.items():
        labels.setdefault(index, {})[net] = var
    for index, by_net in labels.items():
        model.add_at_most_one(by_net.values())
    neighbours = {index: {other for other in graph.conflicts[index] if other != index and other in labels}
                  for index in labels}
    for clique in _cliques(neighbours):
        present = sorted(set().union(*(labels[index].keys() for index in clique)))
        if len(present) < 2:
            continue
        label = {net: model.new_bool_var(f"clique{clique[0]}_{clique[1]}_{net}") for net in present}
        model.add_at_most_one(label.values())
        for index in clique:
            for net, var in labels[index].items():
                model.add_implication(var, label[net])

    spines = _spine_groups(graph)
    for net in nets:
        _connect(model, graph, net, fixed[net], choose, spines)

    model.minimize(sum(round(graph.edges[index].cost * COST_SCALE) * var for (index, _), var in choose.items()))
    current = {net: set(router.trees[net]) for net in nets}
    for (index, net), var in choose.items():
        model.add_hint(var, index in current[net])

    result = {"window": window, "nets": nets, "conflicts": conflicts, "deterministic_time": 0.0, "cuts": 0}

    # check_tree holds rules that the graph cannot (area, holes, same-net spacing, via ends), so a refused
    # solution gets a cut that forbids that net's inside edge set, and we solve again. When the cuts run out
    # we report the window INFEASIBLE with the refused problems, and the router goes on negotiating.
    # The deterministic limit covers all solves of the window together.
    rounds = 0
    while True:
        left = limit - result["deterministic_time"]
        if left <= 0:
            result.update(status="UNKNOWN", note="deterministic time spent on solutions that check_tree refused")
            return result
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_deterministic_time = left
        status = solver.status_name(solver.solve(model))
        result["deterministic_time"] += solver.response_proto.deterministic_time
        if status not in SOLVED:
            result["status"] = status
            if result["cuts"] and status == "INFEASIBLE":
                result["note"] = f"no solution left after {result['cuts']} cuts of refused trees"
            return result

        chosen = {net: [index for index in inside if (index, net) in choose and solver.boolean_value(
            choose[index, net])] for net in nets}
        trees = {net: sorted(fixed[net] + chosen[net]) for net in nets}
        refused = {net: problems for net in nets if (problems := check_tree(graph, net, trees[net]))}
        if not refused:
            result.update(status=status, trees=trees)
            return result
        if rounds >= CUT_ROUNDS:
            result.update(status="INFEASIBLE", refused=refused,
                          note=f"check_tree refused every solution of {rounds + 1} solves "
                               f"(last refused: {', '.join(sorted(refused))})")
            return result

        for net in sorted(refused):
            taken = set(chosen[net])
            model.add_bool_or([var.Not() if index in taken else var
                               for (index, other_net), var in choose.items() if other_net == net])
            result["cuts"] += 1
        rounds += 1


def _window(graph, router, conflicts, unrouted, margin):
    boxes = [box for index in conflicts for _, box in graph.edges[index].shapes]

    # a net that the router's legal pass left without a tree takes its pins into the window, and a spine
    # node has no place of its own, so its candidate spines go in
    real = len(LAYERS) * graph.nx * graph.ny
    for net in unrouted:
        for node in (node for group in graph.pins[net] for node in group):
            if node < real:
                _, x, y = graph.xy(node)
                boxes.append((x, y, x, y))
            else:
                boxes.extend(box for index, _ in graph.adjacent[node] for _, box in graph.edges[index].shapes)

    # with neither, the router stopped on refused trees, so we open the window on their problems
    if not boxes:
        boxes = [(bbox.left, bbox.bottom, bbox.right, bbox.top)
                 for _, problems in sorted(router.failed.items()) for _, _, bbox, _ in problems]
    if not boxes:
        raise ValueError(f"{graph.cell}: no clashes, unrouted nets or refused trees to open a window on")
    return (min(box[0] for box in boxes) - margin, min(box[1] for box in boxes) - margin,
            max(box[2] for box in boxes) + margin, max(box[3] for box in boxes) + margin)


def _within(box, window):
    return box[0] >= window[0] and box[1] >= window[1] and box[2] <= window[2] and box[3] <= window[3]


def _cliques(neighbours):
    """Greedy cover of every conflicting pair by cliques of edges that all conflict with each other."""
    uncovered = {index: set(others) for index, others in neighbours.items()}
    cliques = []
    for index in sorted(uncovered):
        while uncovered[index]:
            other = min(uncovered[index])
            clique = [index, other]
            candidates = sorted(neighbours[index] & neighbours[other],
                                key=lambda third: (third not in uncovered[index], third not in uncovered[other], third))
            for third in candidates:
                if all(third in neighbours[member] for member in clique[2:]):
                    clique.append(third)
            for member in clique:
                uncovered[member].difference_update(clique)
            cliques.append(clique)
    return cliques


def _spine_groups(graph):
    """Spine edges with equal shapes are one Metal2 wire, keyed by every member."""
    groups = {}
    for index, edge in enumerate(graph.edges):
        if edge.kind == "Spine":
            groups.setdefault((edge.a, tuple(edge.shapes)), []).append(index)
    return {index: members for members in groups.values() for index in members}


def _connect(model, graph, net, fixed, choose, spines):
    """Join every part of a net with a single-commodity flow from one root part. A part is a pin group or a
    piece of the net's fixed tree; every node of a chosen edge takes a unit too, so no chosen edge floats."""
    joins = Joins()
    find, join, parent = joins.find, joins.join, joins.parent

    # parts outside the window's choice
    for group in graph.pins[net]:
        for node in group:
            join(group[0], node)
    for index in fixed:
        edge = graph.edges[index]
        join(edge.a, edge.b)
        for member in spines.get(index, ()):
            join(edge.a, graph.edges[member].b)
    parts = sorted({find(node) for node in list(parent)})
    root = parts[0]
    in_part = set(parent)

    def point(node):
        return find(node) if node in in_part else node

    # arcs: a chosen edge, or any member of a chosen spine
    edges = [index for (index, other_net) in choose if other_net == net]
    arcs = []
    spine_used = {}
    for index in edges:
        edge = graph.edges[index]
        if index in spines:
            key = spines[index][0]
            if key not in spine_used:
                members = [choose[member, net] for member in spines[index] if (member, net) in choose]
                drawn = model.new_bool_var(f"spine{key}_{net}")
                model.add_max_equality(drawn, members)
                spine_used[key] = drawn
            capacity = spine_used[key]
        else:
            capacity = choose[index, net]
        a, b = point(edge.a), point(edge.b)
        if a != b:
            arcs.append((a, b, capacity, index))

    vertices = sorted(set(parts) | {vertex for a, b, _, _ in arcs for vertex in (a, b)})
    bound = len(vertices) - 1
    inflow = {vertex: [] for vertex in vertices}
    outflow = {vertex: [] for vertex in vertices}
    for a, b, capacity, index in arcs:
        for source, target in ((a, b), (b, a)):
            flow = model.new_int_var(0, bound, f"flow{index}_{source}_{target}_{net}")
            model.add(flow <= bound * capacity)
            outflow[source].append(flow)
            inflow[target].append(flow)

    # demand: one unit for every part but the root, and for every node of a chosen edge
    used = {}
    for index in edges:
        edge = graph.edges[index]
        for node in (edge.a, edge.b):
            vertex = point(node)
            if vertex in in_part:
                continue
            if vertex not in used:
                used[vertex] = model.new_bool_var(f"node{vertex}_{net}")
            model.add_implication(choose[index, net], used[vertex])
    for vertex in vertices:
        if vertex != root:
            demand = 1 if vertex in in_part else used.get(vertex, 0)
            model.add(sum(inflow[vertex]) - sum(outflow[vertex]) == demand)

    # a port with poly pins alone reaches Metal1 with some edge, fixed or chosen
    if net in graph.metal1_needed and not touches_metal1_needed(graph, net, fixed):
        model.add_bool_or([choose[index, net] for index in touches_metal1_needed(graph, net, edges)])
