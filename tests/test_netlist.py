import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = sorted((ROOT / "netlist").glob("*.spice"))
TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")


@dataclass
class Card:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    params: dict
    cards: dict = field(default_factory=dict)


def lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def split(line):
    words = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
    positional = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    return positional, params


def subcircuits(path):
    found, current = {}, None
    for line in lines(Path(path).read_text()):
        positional, params = split(line)
        if positional[0] == ".subckt":
            current = Subcircuit(positional[1], tuple(positional[2:]), params)
            found[current.name] = current
        elif positional[0] == ".ends":
            current = None
        elif current is not None and not line.startswith("."):
            name = positional[0]
            if name[0] == "x":
                card = Card(name, tuple(positional[1:-1]), positional[-1], params)
            else:
                card = Card(name, tuple(positional[1:3]), "", {"value": " ".join(positional[3:]), **params})
            assert name not in current.cards, f"{path}: {name} appears twice in {current.name}"
            current.cards[name] = card
    return found


def netlist_subcircuits():
    found = {}
    for path in NETLISTS:
        for name, subcircuit in subcircuits(path).items():
            found[(path.name, name)] = subcircuit
    return found


@dataclass
class Probe:
    """Where a bench's Tian probe opens a loop: one pin of one cell, taken off the net it shares with another pin."""
    model: str
    moved: str
    joined: str
    moved_drives: bool


CORE_PROBE = Probe("wraref_core", "vdn", "vgn", moved_drives=True)
BUFFER_PROBE = Probe("wraref_buffer", "vfb", "vref", moved_drives=False)


def wiring_differences(real, probed, cell_ports, probe=CORE_PROBE):
    """What differs between the top level and its copy with the Tian probe, other than the probe itself."""
    problems = []
    if real.ports != probed.ports:
        problems.append(f"ports {real.ports} against {probed.ports}")
    if real.params != probed.params:
        problems.append(f"parameters {real.params} against {probed.params}")

    cells = [card for card in real.cards.values() if card.model == probe.model]
    if len(cells) != 1 or cells[0].name not in probed.cards:
        return problems + [f"the {probe.model} instance is not found once in both"]
    cell = cells[0].name
    moved, joined = cell_ports.index(probe.moved), cell_ports.index(probe.joined)
    real_cell, probed_cell = real.cards[cell], probed.cards[cell]
    if real_cell.nodes[moved] != real_cell.nodes[joined]:
        problems.append(f"{cell} pin {probe.moved} is on {real_cell.nodes[moved]}, not on its {probe.joined} net {real_cell.nodes[joined]}")
    probe_node, joined_net = probed_cell.nodes[moved], probed_cell.nodes[joined]
    if probe_node == joined_net:
        problems.append(f"{cell} pin {probe.moved} is still on {joined_net} in the probed copy")
    driver, receiver = (probe_node, joined_net) if probe.moved_drives else (joined_net, probe_node)

    extra = {name: probed.cards[name] for name in set(probed.cards) - set(real.cards)}
    voltage = [card for card in extra.values() if card.name[0] == "v"]
    current = [card for card in extra.values() if card.name[0] == "i"]
    if len(extra) != 2 or len(voltage) != 1 or len(current) != 1:
        problems.append(f"the probed copy adds {sorted(extra)}, not one voltage and one current source")
    else:
        if voltage[0].nodes != (driver, receiver):
            problems.append(f"{voltage[0].name} is on {voltage[0].nodes}, not from {driver} to {receiver}")
        if driver not in current[0].nodes:
            problems.append(f"{current[0].name} is on {current[0].nodes}, not into {driver}")
    for name in sorted(set(real.cards) - set(probed.cards)):
        problems.append(f"{name} is missing from the probed copy")

    for name in sorted(set(real.cards) & set(probed.cards)):
        expected = real.cards[name]
        if name == cell:
            nodes = list(expected.nodes)
            nodes[moved] = probe_node
            expected = Card(name, tuple(nodes), expected.model, expected.params)
        if expected != probed.cards[name]:
            problems.append(f"{name}: {expected} against {probed.cards[name]}")
        elif name != cell and probe_node in expected.nodes:
            problems.append(f"{name} uses the probe node {probe_node}")
    return problems


def loop_bench_pair():
    top = subcircuits(ROOT / "netlist" / "wraref.spice")["wraref"]
    probed = subcircuits(ROOT / "bench" / "loop.sp")["wraref_tian"]
    core_ports = subcircuits(ROOT / "netlist" / "wraref_core.spice")["wraref_core"].ports
    return top, probed, core_ports


def buffer_bench_pair():
    top = subcircuits(ROOT / "netlist" / "wraref.spice")["wraref"]
    probed = subcircuits(ROOT / "bench" / "buffer_loop.sp")["wraref_tian"]
    buffer_ports = subcircuits(ROOT / "netlist" / "wraref_buffer.spice")["wraref_buffer"].ports
    return top, probed, buffer_ports


def test_loop_bench_copies_the_top_level():
    top, probed, core_ports = loop_bench_pair()
    assert len(top.cards) >= 4
    assert wiring_differences(top, probed, core_ports) == []


def test_buffer_loop_bench_copies_the_top_level():
    top, probed, buffer_ports = buffer_bench_pair()
    assert wiring_differences(top, probed, buffer_ports, BUFFER_PROBE) == []


def test_buffer_wiring_check_sees_a_probe_the_wrong_way_round():
    top, probed, buffer_ports = buffer_bench_pair()
    swapped = Subcircuit(probed.name, probed.ports, probed.params, dict(probed.cards))
    probe = next(card for card in probed.cards.values() if card.name[0] == "v")
    swapped.cards[probe.name] = Card(probe.name, probe.nodes[::-1], probe.model, probe.params)
    assert any(probe.name in problem for problem in wiring_differences(top, swapped, buffer_ports, BUFFER_PROBE))

    rewired = Subcircuit(probed.name, probed.ports, probed.params, dict(probed.cards))
    buffer = next(name for name, card in top.cards.items() if card.model == "wraref_buffer")
    rewired.cards[buffer] = top.cards[buffer]
    assert any("still on" in problem for problem in wiring_differences(top, rewired, buffer_ports, BUFFER_PROBE))


def test_wiring_check_sees_a_stale_copy():
    top, probed, core_ports = loop_bench_pair()
    core = next(name for name, card in top.cards.items() if card.model == "wraref_core")
    bias = next(name for name, card in top.cards.items() if card.model == "wraref_bias")

    stale = Subcircuit(top.name, top.ports + ("ict",), dict(top.params))
    stale.cards = dict(top.cards)
    stale.cards[bias] = Card(bias, top.cards[bias].nodes + ("ict",), "wraref_bias", top.cards[bias].params)
    problems = wiring_differences(stale, probed, core_ports)
    assert any("ports" in problem for problem in problems)
    assert any(problem.startswith(f"{bias}:") for problem in problems)

    unprobed = Subcircuit(probed.name, probed.ports, probed.params, dict(top.cards))
    assert wiring_differences(top, unprobed, core_ports)

    detuned = Subcircuit(probed.name, probed.ports, dict(probed.params, twin=str(float(probed.params["twin"]) + 0.5)), dict(probed.cards))
    assert any("parameters" in problem for problem in wiring_differences(top, detuned, core_ports))

    swapped = Subcircuit(probed.name, probed.ports, probed.params, dict(probed.cards))
    probe = next(card for card in probed.cards.values() if card.name[0] == "v")
    swapped.cards[probe.name] = Card(probe.name, probe.nodes[::-1], probe.model, probe.params)
    assert any(probe.name in problem for problem in wiring_differences(top, swapped, core_ports))

    rewired = Subcircuit(probed.name, probed.ports, probed.params, dict(probed.cards))
    rewired.cards[core] = top.cards[core]
    assert any("still on" in problem for problem in wiring_differences(top, rewired, core_ports))


def test_every_npn_is_a_diode():
    found = 0
    for (path, subcircuit), content in netlist_subcircuits().items():
        for card in content.cards.values():
            if card.model == "npn13g2":
                found += 1
                assert card.nodes[0] == card.nodes[1], f"{path}: {card.name} in {subcircuit} is not diode-connected"
    assert found > 0


def test_no_multiplier_on_own_blocks():
    subcircuit_names = {name for _, name in netlist_subcircuits()}
    used = 0
    for (path, subcircuit), content in netlist_subcircuits().items():
        for card in content.cards.values():
            if card.model in subcircuit_names:
                used += 1
                assert "m" not in card.params, f"{path}: {card.name} in {subcircuit} carries m="
    assert used >= 3


def test_parser_reads_continuations_comments_and_spaced_parameters(tmp_path):
    path = tmp_path / "sample.spice"
    path.write_text(
        "* sample\n"
        ".subckt top A B k=2\n"
        "XQ1 c c 0 0 npn13G2 Nx = 1 ; one unit\n"
        "XA a b\n"
        "+ block m=2 w={5u * k}\n"
        ".ends top\n"
    )
    top = subcircuits(path)["top"]
    assert top.ports == ("a", "b") and top.params == {"k": "2"}
    assert top.cards["xq1"] == Card("xq1", ("c", "c", "0", "0"), "npn13g2", {"nx": "1"})
    assert top.cards["xa"] == Card("xa", ("a", "b"), "block", {"m": "2", "w": "{5u * k}"})


def test_own_instances_match_their_ports():
    ports = {name: content.ports for (_, name), content in netlist_subcircuits().items()}
    checked = 0
    for (path, subcircuit), content in netlist_subcircuits().items():
        for card in content.cards.values():
            if card.model in ports:
                checked += 1
                assert len(card.nodes) == len(ports[card.model]), f"{path}: {card.name} in {subcircuit} has {len(card.nodes)} nodes for {card.model}"
    assert checked >= 10


def test_top_level_wires_the_register_to_the_shifters():
    top = subcircuits(ROOT / "netlist" / "wraref_top.spice")["wraref_top"]
    analog = subcircuits(ROOT / "netlist" / "wraref.spice")["wraref"]
    register = subcircuits(ROOT / "netlist" / "wraref_trimreg.spice")["wraref_trimreg"]
    (analog_card,) = [card for card in top.cards.values() if card.model == "wraref"]
    (register_card,) = [card for card in top.cards.values() if card.model == "wraref_trimreg"]
    for bit in range(5):
        net = analog_card.nodes[analog.ports.index(f"trim{bit}")]
        assert register_card.nodes[register.ports.index(f"trim{bit}")] == net
        assert net not in top.ports
    assert register_card.nodes[register.ports.index("dvdd")] == analog_card.nodes[analog.ports.index("dvdd")] == "dvdd"
