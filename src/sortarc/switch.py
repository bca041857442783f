# ============================================================================
# switch.py  Switch-level stages, functions and arcs
# ============================================================================
from __future__ import annotations

import itertools
import json
import shlex
from pathlib import Path

import networkx as nx

from sortarc import cdl, kit, netlist, reduction
from sortarc.files import FileError, seal, unseal, write_json
from sortarc.vectors import vector_text

POWER  = "VPWR"
GROUND = "VGND"

PG_PINS = {
    "VGND": "primary_ground",
    "VNB":  "pwell",
    "VPB":  "nwell",
    "VPWR": "primary_power",
}

RAIL_LEVELS = {"VPWR": 1, "VGND": 0, "VPB": 1, "VNB": 0}

ANALYSIS_KEYS = (
    "cell", "ports", "inputs", "outputs", "pg_pins", "stages", "functions",
    "three_state", "truth", "contention", "arcs", "gate_width_um", "netlist", "reduction",
)


class AnalysisError(kit.KitError):
    pass


# ----------------------------------------------------------------------------
# Conduction expressions
# ----------------------------------------------------------------------------
# An expression is ("lit", net, level), ("and", parts), ("or", parts) or
# ("const", value). A literal conducts when its gate net is at `level`.
NEVER = ("const", 0)


def literal(net: str, level: int):
    return ("lit", net, level)


def _combine(operator: str, parts):
    flat = []
    for part in parts:
        if part[0] == operator:
            flat.extend(part[1])
        else:
            flat.append(part)
    unique = []
    for part in flat:
        if part not in unique:
            unique.append(part)
    if len(unique) == 1:
        return unique[0]
    return (operator, tuple(unique))


def conjunction(parts):
    return _combine("and", parts)


def disjunction(parts):
    return _combine("or", parts)


def evaluate(expression, values) -> int | None:
    """Conduction as 1, 0 or None when a gate net is not a clean level."""
    kind = expression[0]
    if kind == "const":
        return expression[1]
    if kind == "lit":
        level = values[expression[1]]
        if level not in (0, 1):
            return None
        return 1 if level == expression[2] else 0

    results = [evaluate(part, values) for part in expression[1]]
    if kind == "and":
        if 0 in results:
            return 0
        return None if None in results else 1
    if 1 in results:
        return 1
    return None if None in results else 0


def render(expression, nested: bool = False) -> str:
    kind = expression[0]
    if kind == "const":
        return str(expression[1])
    if kind == "lit":
        return expression[1] if expression[2] else "!" + expression[1]
    if kind == "and":
        text = "&".join(render(part, True) for part in expression[1])
    else:
        text = " | ".join(render(part, True) for part in expression[1])
    return f"({text})" if nested else text


# ----------------------------------------------------------------------------
# Series-parallel reduction
# ----------------------------------------------------------------------------
def network_graph(devices, kind: str, blocked: str) -> nx.MultiGraph:
    """Channels of every device off the `blocked` rail, each conducting by its own kind.

    A device of the other kind is kept, so that an NMOS in a pull-up is seen
    conducting at gate 1 rather than dropped. Devices of `kind` are added
    first, because the literal order of a reduced expression follows the
    order in which nodes were added, and the other kind's devices, pruned
    as dangling in a complementary stage, must not reorder it.
    """
    graph = nx.MultiGraph()
    for device in sorted(devices, key=lambda device: device.kind != kind):
        if blocked in device.channel or device.drain == device.source:
            continue
        level = 0 if device.kind == "pmos" else 1
        graph.add_edge(device.drain, device.source, expression=literal(device.gate, level))
    return graph


def _merge_parallel(graph) -> bool:
    for left, right in sorted({tuple(sorted((u, v))) for u, v in graph.edges()}):
        count = graph.number_of_edges(left, right)
        if count > 1:
            parts = [data["expression"] for data in graph[left][right].values()]
            graph.remove_edges_from([(left, right)] * count)
            graph.add_edge(left, right, expression=disjunction(parts))
            return True
    return False


def _prune_dangling(graph, terminals) -> bool:
    dangling = [node for node in graph.nodes if node not in terminals and graph.degree(node) <= 1]
    graph.remove_nodes_from(dangling)
    return bool(dangling)


def _merge_series(graph, terminals) -> bool:
    for node in sorted(graph.nodes):
        if node in terminals or graph.degree(node) != 2:
            continue
        neighbours = list(graph.neighbors(node))
        if len(neighbours) != 2:
            continue
        left, right = neighbours
        parts = [next(iter(graph[node][left].values()))["expression"],
                 next(iter(graph[node][right].values()))["expression"]]
        graph.remove_node(node)
        graph.add_edge(left, right, expression=conjunction(parts))
        return True
    return False


def reduce_network(graph: nx.MultiGraph, source: str, target: str):
    """Conduction expression between source and target."""
    graph = graph.copy()
    terminals = {source, target}
    if source not in graph or target not in graph:
        return NEVER

    changed = True
    while changed:
        graph.remove_edges_from(list(nx.selfloop_edges(graph)))
        changed = (_prune_dangling(graph, terminals)
                   or _merge_parallel(graph)
                   or _merge_series(graph, terminals))

    if not nx.has_path(graph, source, target):
        return NEVER
    if graph.number_of_nodes() == 2 and graph.number_of_edges() == 1:
        return next(iter(graph[source][target].values()))["expression"]

    # A bridge is left, so take the union of every simple path
    paths = []
    for edges in nx.all_simple_edge_paths(graph, source, target):
        paths.append(conjunction([graph.edges[edge]["expression"] for edge in edges]))
    paths.sort(key=lambda path: (len(render(path)), render(path)))
    return disjunction(paths) if paths else NEVER


# ----------------------------------------------------------------------------
# Ports and stages
# ----------------------------------------------------------------------------
def classify_ports(subcircuit):
    channel_nets = {net for device in subcircuit.devices for net in device.channel}
    gate_nets = {device.gate for device in subcircuit.devices}

    inputs, outputs = [], []
    for port in subcircuit.ports:
        if port in PG_PINS:
            continue
        if port in channel_nets:
            outputs.append(port)
        elif port in gate_nets:
            inputs.append(port)
        else:
            raise AnalysisError(f"{subcircuit.name}: port {port} is not connected to any device")

    for rail in (POWER, GROUND):
        if rail not in subcircuit.ports:
            raise AnalysisError(f"{subcircuit.name}: no {rail} port")
    if not inputs or not outputs:
        raise AnalysisError(f"{subcircuit.name}: needs at least one input and one output")
    return inputs, outputs


def _device_names(devices) -> str:
    return ", ".join(name for device in devices for name in device.names)


def refuse_pass_stage(cell, component, devices, outputs, gate_nets) -> None:
    """Refuse a stage that is driven through channels from a pin, not from the rails.

    The pull-up and pull-down graphs run from the rails, so a stage with no
    device on VPWR or VGND, or a pin that reaches them only through another
    output or gate net of its stage (a transmission gate from an input pin
    onto a driven node), would read as floating instead of passing the pin.
    """
    if not any(device.channel & {POWER, GROUND} for device in devices):
        raise AnalysisError(f"{cell}: structure not supported (pass-transistor stage), no channel "
                            f"path from {', '.join(sorted(component))} to {POWER} or {GROUND} "
                            f"through {_device_names(devices)}")

    channels = nx.MultiGraph()
    for device in devices:
        channels.add_edge(device.drain, device.source)
    stage_nets = (set(outputs) | gate_nets) & component
    for pin in sorted(component & set(outputs)):
        others = stage_nets - {pin}
        own = channels.subgraph(set(channels) - others)
        if any(rail in own and nx.has_path(own, pin, rail) for rail in (POWER, GROUND)):
            continue
        through = sorted(nx.node_boundary(channels, nx.node_connected_component(own, pin), others))
        on_pin = [device for device in devices if pin in device.channel]
        raise AnalysisError(f"{cell}: structure not supported (pass-transistor stage), {pin} "
                            f"reaches {POWER} or {GROUND} only through {', '.join(through)}, "
                            f"from the channels of {_device_names(on_pin)}")


def find_stages(subcircuit, inputs, outputs):
    rails = set(PG_PINS)
    gate_nets = {device.gate for device in subcircuit.devices}

    connection = nx.Graph()
    for device in subcircuit.devices:
        nets = [net for net in (device.drain, device.source) if net not in rails]
        connection.add_nodes_from(nets)
        if len(nets) == 2:
            connection.add_edge(*nets)

    stages = []
    for component in nx.connected_components(connection):
        devices = [device for device in subcircuit.devices if device.channel & component]
        refuse_pass_stage(subcircuit.name, component, devices, outputs, gate_nets)

        stage_outputs = sorted(net for net in component if net in outputs or net in gate_nets)
        if not stage_outputs:
            continue
        gates = {device.gate for device in devices}
        ordered_gates = [net for net in inputs if net in gates]
        ordered_gates += sorted(gates - set(inputs))
        stages.append({"outputs": stage_outputs, "inputs": ordered_gates, "devices": devices})

    for net in sorted(gate_nets):
        driven = net in inputs or net in RAIL_LEVELS or any(net in stage["outputs"] for stage in stages)
        if not driven:
            raise AnalysisError(f"{subcircuit.name}: gate net {net} has no driver")
    for net in outputs:
        if not any(net in stage["outputs"] for stage in stages):
            raise AnalysisError(f"{subcircuit.name}: output {net} is driven by no stage")

    # Dependency order
    order = nx.DiGraph()
    order.add_nodes_from(range(len(stages)))
    for later, stage in enumerate(stages):
        for earlier, driver in enumerate(stages):
            if set(driver["outputs"]) & set(stage["inputs"]):
                order.add_edge(earlier, later)
    if not nx.is_directed_acyclic_graph(order):
        looped = {index for cycle in nx.simple_cycles(order) for index in cycle}
        gates = {net for index in looped for net in stages[index]["inputs"]}
        nets = sorted(net for index in looped for net in stages[index]["outputs"] if net in gates)
        raise AnalysisError(f"{subcircuit.name}: structure not supported (pass-transistor or "
                            f"feedback stages), loop through {', '.join(nets)}")
    ranked = nx.lexicographical_topological_sort(order, key=lambda index: stages[index]["outputs"][0])
    return [stages[index] for index in ranked]


def build_networks(stage):
    networks = []
    pull_up_graph = network_graph(stage["devices"], "pmos", GROUND)
    pull_down_graph = network_graph(stage["devices"], "nmos", POWER)
    for output in stage["outputs"]:
        networks.append({
            "output":    output,
            "inputs":    stage["inputs"],
            "pull_up":   reduce_network(pull_up_graph, POWER, output),
            "pull_down": reduce_network(pull_down_graph, output, GROUND),
        })
    return networks


def resolve(pull_up: int | None, pull_down: int | None) -> str:
    if pull_up == 1 and pull_down == 0:
        return "1"
    if pull_up == 0 and pull_down == 1:
        return "0"
    if pull_up == 0 and pull_down == 0:
        return "Z"
    return "X"


def simulate(networks, inputs, vector: int) -> dict:
    values = dict(RAIL_LEVELS)
    for index, pin in enumerate(inputs):
        values[pin] = (vector >> index) & 1
    for network in networks:
        level = resolve(evaluate(network["pull_up"], values), evaluate(network["pull_down"], values))
        values[network["output"]] = int(level) if level in "01" else level
    return values


# ----------------------------------------------------------------------------
# Unknown levels and rail checks
# ----------------------------------------------------------------------------
CAUSES = ("contention", "floating")


def _vector_levels(inputs, vector: int) -> dict:
    return {pin: (vector >> index) & 1 for index, pin in enumerate(inputs)}


def unknown_gates(expression, values) -> set[str]:
    """Gate nets off a clean level that leave `expression` unknown."""
    if evaluate(expression, values) is not None:
        return set()
    if expression[0] == "lit":
        return {expression[1]}
    return set().union(*(unknown_gates(part, values) for part in expression[1]))


def unknown_sources(drivers, values, net) -> set[tuple[str, str]]:
    """The nodes behind an X on `net`, each with its cause, fought over or floating."""
    network = drivers[net]
    pull_up = evaluate(network["pull_up"], values)
    pull_down = evaluate(network["pull_down"], values)
    if pull_up == 1 and pull_down == 1:
        return {(net, "contention")}

    sources = set()
    gates = unknown_gates(network["pull_up"], values) | unknown_gates(network["pull_down"], values)
    for gate in gates:
        if values[gate] == "Z":
            sources.add((gate, "floating"))
        else:
            sources |= unknown_sources(drivers, values, gate)
    return sources


def find_contention(networks, inputs, outputs, results) -> list[dict]:
    """Each X on an output with the node it comes from, then each fight no output shows."""
    drivers = {network["output"]: network for network in networks}
    contention, reached = [], set()
    for output in outputs:
        for vector, values in enumerate(results):
            if values[output] != "X":
                continue
            for node, cause in sorted(unknown_sources(drivers, values, output)):
                reached.add((node, vector))
                contention.append({"output": output, "vector": _vector_levels(inputs, vector),
                                   "node": node, "cause": cause})

    # A fight draws current from VPWR to VGND even where a later stage masks it
    for vector, values in enumerate(results):
        for network in networks:
            node = network["output"]
            if node in outputs or (node, vector) in reached:
                continue
            pull_up = evaluate(network["pull_up"], values)
            pull_down = evaluate(network["pull_down"], values)
            if pull_up == 1 and pull_down == 1:
                contention.append({"output": None, "vector": _vector_levels(inputs, vector),
                                   "node": node, "cause": "contention"})
    return contention


def _conducting(devices, values, blocked: str) -> nx.MultiGraph:
    graph = nx.MultiGraph()
    for device in devices:
        if values.get(device.gate) == (0 if device.kind == "pmos" else 1) \
                and blocked not in device.channel:
            graph.add_edge(device.drain, device.source, device=device)
    return graph


def _connects(graph, rail: str, node: str) -> bool:
    return rail in graph and node in graph and nx.has_path(graph, rail, node)


def refuse_degraded_level(cell, stages, inputs, results) -> None:
    """Refuse a node that reaches a rail only through a device of the other kind.

    An NMOS passes VPWR only up to VDD - Vtn and a PMOS passes VGND only down
    to |Vtp|. The analysis has no level between the rails to carry that, so
    such a cell is refused rather than marked.
    """
    for vector, values in enumerate(results):
        for stage in stages:
            for node in stage["outputs"]:
                if values[node] == 1:
                    rail, kind, other, blocked = POWER, "pmos", "NMOS", GROUND
                elif values[node] == 0:
                    rail, kind, other, blocked = GROUND, "nmos", "PMOS", POWER
                else:
                    continue

                conducting = _conducting(stage["devices"], values, blocked)
                own = _conducting([device for device in stage["devices"] if device.kind == kind],
                                  values, blocked)
                if not _connects(conducting, rail, node) or _connects(own, rail, node):
                    continue
                wrong = {conducting.edges[edge]["device"]
                         for path in nx.all_simple_edge_paths(conducting, rail, node)
                         for edge in path if conducting.edges[edge]["device"].kind != kind}
                direction = "up to" if rail == POWER else "down to"
                raise AnalysisError(
                    f"{cell}: structure not supported (degraded level), {node} is pulled "
                    f"{direction} {rail} only through {other} "
                    f"{_device_names(sorted(wrong, key=lambda device: device.names))} "
                    f"at {vector_text(inputs, vector)}")


def refuse_one_rail_output(cell, networks, outputs, results) -> None:
    """Refuse an output that no input vector connects to VPWR, or none to VGND."""
    for network in networks:
        output = network["output"]
        if output not in outputs:
            continue
        for key, rail, change in (("pull_up", POWER, "rise"), ("pull_down", GROUND, "fall")):
            if all(evaluate(network[key], values) == 0 for values in results):
                raise AnalysisError(f"{cell}: output {output} can never {change}, no input "
                                    f"vector turns on a channel path between it and {rail}")


# ----------------------------------------------------------------------------
# Two-level minimisation
# ----------------------------------------------------------------------------
# A cube is a tuple with one entry per input: 0, 1 or None for absent.
def _prime_implicants(minterms, count):
    current = {tuple((term >> index) & 1 for index in range(count)) for term in minterms}
    primes = set()
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current, key=_cube_key), 2):
            differ = [index for index in range(count) if first[index] != second[index]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                cube = list(first)
                cube[differ[0]] = None
                merged.add(tuple(cube))
                used.update((first, second))
        primes |= current - used
        current = merged
    return sorted(primes, key=_cube_key)


def _cube_key(cube):
    return tuple(2 if value is None else value for value in cube)


def _covers(cube, term) -> bool:
    return all(value is None or value == (term >> index) & 1 for index, value in enumerate(cube))


def _literal_count(cube) -> int:
    return sum(value is not None for value in cube)


def minimise(ones, dont_cares, count) -> list[tuple]:
    ones = sorted(set(ones))
    if not ones:
        return []
    primes = _prime_implicants(set(ones) | set(dont_cares), count)

    chosen = []
    for term in ones:
        covering = [cube for cube in primes if _covers(cube, term)]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    remaining = [term for term in ones if not any(_covers(cube, term) for cube in chosen)]
    candidates = [cube for cube in primes if cube not in chosen]

    # Smallest exact cover of what the essential primes leave
    best = []
    if remaining:
        best = None
        for size in range(1, len(candidates) + 1):
            for group in itertools.combinations(candidates, size):
                if all(any(_covers(cube, term) for cube in group) for term in remaining):
                    cost = sum(_literal_count(cube) for cube in group)
                    if best is None or cost < best[0]:
                        best = (cost, list(group))
            if best is not None:
                best = best[1]
                break
    return sorted(chosen + best, key=_cube_key)


def render_cubes(cubes, inputs) -> str:
    if not cubes:
        return "0"
    terms = []
    for cube in cubes:
        literals = [pin if value else "!" + pin for pin, value in zip(inputs, cube) if value is not None]
        terms.append("&".join(literals) if literals else "1")
    if "1" in terms:
        return "1"
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({term})" if "&" in term else term for term in terms)


# ----------------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------------
def side_state(side: dict) -> dict:
    if not side:
        return {"side": {}, "when": None, "sdf_cond": None}
    when = "&".join(pin if level else "!" + pin for pin, level in side.items())
    sdf_cond = " && ".join(f"{pin} == 1'b{level}" for pin, level in side.items())
    return {"side": dict(side), "when": when, "sdf_cond": sdf_cond}


def _side_vectors(inputs, pin):
    others = [other for other in inputs if other != pin]
    position = {name: index for index, name in enumerate(inputs)}
    for code in range(1 << len(others)):
        side = {other: (code >> index) & 1 for index, other in enumerate(others)}
        base = sum(level << position[other] for other, level in side.items())
        yield side, base, base | (1 << position[pin])


def find_arcs(inputs, outputs, truth, three_state) -> list[dict]:
    arcs = []
    for pin in inputs:
        for output in outputs:
            table = truth[output]

            states = []
            for side, low, high in _side_vectors(inputs, pin):
                if table[low] in "01" and table[high] in "01" and table[low] != table[high]:
                    sense = "positive_unate" if table[high] == "1" else "negative_unate"
                    states.append({**side_state(side), "sense": sense})
            if states:
                arcs.append({"related_pin": pin, "output": output,
                             "timing_type": "combinational", "states": states})

            if output not in three_state:
                continue
            enable, disable = [], []
            for side, low, high in _side_vectors(inputs, pin):
                low_off, high_off = table[low] == "Z", table[high] == "Z"
                driven = table[high] if low_off else table[low]
                if low_off == high_off or driven not in "01":
                    continue
                enable_sense, disable_sense = (("negative_unate", "positive_unate") if high_off
                                               else ("positive_unate", "negative_unate"))
                enable.append({**side_state(side), "sense": enable_sense})
                disable.append({**side_state(side), "sense": disable_sense})
            if enable:
                arcs.append({"related_pin": pin, "output": output,
                             "timing_type": "three_state_enable", "states": enable})
                arcs.append({"related_pin": pin, "output": output,
                             "timing_type": "three_state_disable", "states": disable})
    return arcs


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------
def gate_widths(subcircuit, inputs) -> dict:
    widths = {}
    for pin in inputs:
        totals = {"nmos": 0.0, "pmos": 0.0}
        for device in subcircuit.devices:
            if device.gate == pin:
                totals[device.kind] += device.width
        widths[pin] = {kind: round(total, 6) for kind, total in totals.items()}
    return widths


def _levels(inputs, levels: dict) -> int:
    return sum(levels[pin] << index for index, pin in enumerate(inputs))


def add_state_classes(subcircuit, inputs, outputs, stages, networks, arcs) -> dict:
    """State classes on every arc, and what the symmetry search found.

    An extracted netlist's capacitors and resistors are not in the
    transistor graph, so exact symmetry is not claimed for it.
    """
    parasitics = subcircuit.capacitors + subcircuit.resistors
    if parasitics:
        symmetries = []
        note = (f"not searched: the netlist holds {subcircuit.capacitors} capacitors and "
                f"{subcircuit.resistors} resistors, which the transistor graph leaves out")
    else:
        symmetries = reduction.input_symmetries(subcircuit.devices, inputs, outputs, PG_PINS)
        note = "searched"

    for arc in arcs:
        pin = arc["related_pin"]
        views = []
        for state in arc["states"]:
            before = simulate(networks, inputs, _levels(inputs, {**state["side"], pin: 0}))
            after = simulate(networks, inputs, _levels(inputs, {**state["side"], pin: 1}))
            views.append(reduction.stage_view(stages, before, after))
        arc["classes"] = reduction.arc_classes(arc["states"], pin, symmetries, views)
    return {"symmetry": note,
            "input_symmetries": [dict(sorted(mapping.items())) for mapping in symmetries]}


READERS = {
    "spice": netlist.read_subcircuit,
    "cdl":   cdl.read_subcircuit,
}


def analyse(cell: str, netlist_path=None, source: str = "spice") -> dict:
    if source not in READERS:
        raise AnalysisError(f"unknown netlist source '{source}' (known: {', '.join(READERS)})")
    subcircuit = READERS[source](cell, netlist_path)
    inputs, outputs = classify_ports(subcircuit)
    stages = find_stages(subcircuit, inputs, outputs)
    networks = [network for stage in stages for network in build_networks(stage)]

    vectors = range(1 << len(inputs))
    results = [simulate(networks, inputs, vector) for vector in vectors]
    refuse_degraded_level(subcircuit.name, stages, inputs, results)
    refuse_one_rail_output(subcircuit.name, networks, outputs, results)
    truth = {output: "".join(str(values[output]) for values in results) for output in outputs}
    contention = find_contention(networks, inputs, outputs, results)

    # A contended output gets no function, because any sum of products
    # written beside an X would read as the cell's logic.
    functions, three_state = {}, {}
    for output in outputs:
        table = truth[output]
        if "X" in table:
            continue
        ones = [vector for vector in vectors if table[vector] == "1"]
        floating = [vector for vector in vectors if table[vector] == "Z"]
        if floating:
            three_state[output] = render_cubes(minimise(floating, [], len(inputs)), inputs)
            functions[output] = render_cubes(minimise(ones, floating, len(inputs)), inputs)
        else:
            functions[output] = render_cubes(minimise(ones, [], len(inputs)), inputs)

    arcs_found = find_arcs(inputs, outputs, truth, three_state)
    reduced = add_state_classes(subcircuit, inputs, outputs, stages, networks, arcs_found)

    return {
        "cell":        subcircuit.name,
        "ports":       list(subcircuit.ports),
        "inputs":      inputs,
        "outputs":     outputs,
        "pg_pins":     {port: PG_PINS[port] for port in subcircuit.ports if port in PG_PINS},
        "stages":      [{"output":    network["output"],
                         "inputs":    network["inputs"],
                         "pull_up":   render(network["pull_up"]),
                         "pull_down": render(network["pull_down"])} for network in networks],
        "functions":   functions,
        "three_state": three_state,
        "truth":       truth,
        "contention":  contention,
        "arcs":        arcs_found,
        "gate_width_um": gate_widths(subcircuit, inputs),
        # the file that was read, which characterisation simulates
        "netlist":     {"path":        str(Path(subcircuit.path).resolve()),
                        "source":      source,
                        "capacitors":  subcircuit.capacitors,
                        "resistors":   subcircuit.resistors,
                        "capacitance_ff": round(subcircuit.capacitance * 1e15, 6)},
        "reduction":   reduced,
    }


# ----------------------------------------------------------------------------
# Analysis files
# ----------------------------------------------------------------------------
def write_analysis(analysis: dict, path) -> None:
    write_json(path, seal(analysis), sort_keys=True, indent=1)


def _source_line(entry: dict, vector: str) -> str:
    node, output = entry["node"], entry["output"]
    if entry["cause"] == "floating":
        return f"{node} floats at {vector} and leaves {output} unknown"
    if output in (node, None):
        return f"contention on {node} at {vector}"
    return f"contention on {node} at {vector} leaves {output} unknown"


def contention_lines(analysis: dict) -> list[str]:
    """A line for each X of the truth tables and each hidden fight, naming its node."""
    inputs = analysis["inputs"]
    recorded = {}
    for entry in analysis["contention"]:
        recorded.setdefault((entry["output"], _levels(inputs, entry["vector"])), []).append(entry)

    lines = []
    for output in analysis["outputs"]:
        for vector, level in enumerate(analysis["truth"][output]):
            if level != "X":
                continue
            text = vector_text(inputs, vector)
            entries = recorded.get((output, vector), [])
            lines += [_source_line(entry, text) for entry in entries]
            if not entries:
                lines.append(f"{output} unknown at {text}, no cause recorded")

    # Fights that no output shows
    for (output, vector), entries in recorded.items():
        if output is None:
            lines += [_source_line(entry, vector_text(inputs, vector)) for entry in entries]
    return lines


def _contention_entry_valid(analysis: dict, entry) -> bool:
    if not isinstance(entry, dict) or set(entry) != {"output", "vector", "node", "cause"}:
        return False
    vector = entry["vector"]
    if not isinstance(vector, dict) or set(vector) != set(analysis["inputs"]) \
            or any(level not in (0, 1) for level in vector.values()):
        return False
    if not isinstance(entry["node"], str) or entry["cause"] not in CAUSES:
        return False
    if entry["output"] is None:
        return entry["cause"] == "contention"
    return entry["output"] in analysis["outputs"] \
        and analysis["truth"][entry["output"]][_levels(analysis["inputs"], vector)] == "X"


def _rerun_command(path: Path, sealed) -> str:
    """The analyse command that writes `path` again, with its build folder and,
    where the file names one other than the kit's, its netlist."""
    words = ["sortarc"]
    if path.parent.name == "analysis" and path.parent.parent != Path("build"):
        words += ["--build", str(path.parent.parent)]
    words.append("analyse")

    # The body failed its seal, so its netlist is taken as a hint only
    body = sealed.get("body") if isinstance(sealed, dict) else None
    netlist = body.get("netlist") if isinstance(body, dict) else None
    recorded = netlist.get("path") if isinstance(netlist, dict) else None
    if isinstance(recorded, str):
        try:
            kit_netlist = kit.cell_spice()
        except kit.KitError:
            kit_netlist = None
        if kit_netlist is None or Path(recorded) != kit_netlist:
            words += ["--netlist", recorded]
    return shlex.join(words + [path.stem])


def read_analysis(path, contention_allowed: bool = False) -> dict:
    """An analysis file; one with contention fails unless `contention_allowed`.

    Every X of the truth tables is reported, whether the contention list
    explains it or not, so that a file written before contended outputs lost
    their function is refused as well.
    """
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"analysis missing: {path}")
    try:
        sealed = json.loads(kit.read_text(path, "analysis"))
    except json.JSONDecodeError as error:
        raise AnalysisError(f"analysis {path} is not valid JSON: {error}") from None
    try:
        analysis = unseal(sealed, f"analysis {path}",
                          f"run {_rerun_command(path, sealed)} to write it again")
    except FileError as error:
        raise AnalysisError(str(error)) from None
    if not isinstance(analysis, dict):
        raise AnalysisError(f"analysis {path} is not a JSON object")
    missing = [key for key in ANALYSIS_KEYS if key not in analysis]
    if missing:
        raise AnalysisError(f"analysis {path} lacks {', '.join(missing)}")
    for output in analysis["outputs"]:
        table = analysis["truth"].get(output)
        if not isinstance(table, str) or len(table) != 1 << len(analysis["inputs"]) \
                or set(table) - set("01ZX"):
            raise AnalysisError(f"analysis {path} has a bad truth table for {output}")
    if not isinstance(analysis["contention"], list):
        raise AnalysisError(f"analysis {path} has a bad contention list")
    for entry in analysis["contention"]:
        if not _contention_entry_valid(analysis, entry):
            raise AnalysisError(f"analysis {path} has a bad contention entry: {entry!r}")

    if contention_allowed:
        return analysis
    contention = contention_lines(analysis)
    if contention:
        raise AnalysisError(f"analysis {path}: {'; '.join(contention)}")
    for output in analysis["outputs"]:
        if not isinstance(analysis["functions"].get(output), str):
            raise AnalysisError(f"analysis {path} has no function for {output}")
    return analysis
