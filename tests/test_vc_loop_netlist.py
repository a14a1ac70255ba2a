from conftest import ROOT

CELLS = ROOT / "cells"
BENCH = ROOT / "benches" / "vc_loop.sp"
WIRES = ROOT / "benches" / "centroid_wires.spice"  # the other decks' top-level wire loads, on xdut's nets
BENCH_NETS = {"vss": "0"}
GATE_PORT = "vc"  # the core pin that the bench moves to vcg for the injection


def statements(path):
    """Lowercased element and subcircuit lines outside .control, as (subcircuit, words)."""
    found, scope, control = [], None, False
    text = path.read_text().splitlines()
    for raw in text[1:] if path.suffix == ".sp" else text:
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == "+":
            found[-1][1].extend(words[1:])
        elif words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif words[0] == ".ends":
            scope = None
        elif not control:
            scope = words[1] if words[0] == ".subckt" else scope
            found.append((scope, words))
    return found


def part(words):
    """(cell, nodes) of an X instance, or ('capacitor VALUE', nodes) of a capacitor."""
    if words[0].startswith("c"):
        return f"capacitor {words[3]}", words[1:3]
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[-1], nodes[:-1]


def subckt(path, name):
    ports, parts = None, {}
    for scope, words in statements(path):
        if scope == name and words[0] == ".subckt":
            ports = words[2:]
        elif scope == name and words[0][0] in "xc":
            parts[words[0]] = part(words)
    assert ports is not None, f"no subcircuit {name} in {path}"
    return ports, parts


def expected_parts():
    """Centroid's parts on the bench's nets, with the core's gate pin on vcg."""
    _, top = subckt(CELLS / "centroid.spice", "centroid")
    core_ports, _ = subckt(CELLS / "core.spice", "core")
    gate = core_ports.index(GATE_PORT)
    flat = {}
    for name, (cell, nodes) in top.items():
        nodes = [BENCH_NETS.get(node, node) for node in nodes]
        if cell == "core":
            nodes[gate] = "vcg"
        flat[name] = cell, nodes
    for scope, words in statements(WIRES):
        cell, nodes = part(words)
        flat[words[0]] = cell, [node.removeprefix("xdut.") for node in nodes]
    return flat


def test_bench_matches_centroid():
    bench = {words[0]: part(words) for scope, words in statements(BENCH)
             if scope is None and (words[0].startswith("x") or words[0].startswith("cw_"))}
    differences = []
    for name, want in expected_parts().items():
        have = bench.pop(name, None)
        if have != want:
            differences.append(f"{name}: bench has {have}, cells give {want}")
    differences += [f"{name}: bench has {have}, not in centroid" for name, have in bench.items()]
    assert not differences, "\n".join(differences)


def test_injection_sits_between_vcg_and_vc():
    sources = [words for scope, words in statements(BENCH) if scope is None and words[0].startswith("v")]
    assert any(set(words[1:3]) == {"vc", "vcg"} for words in sources), "no voltage injection between vc and vcg"
