# ============================================================================
# test_benches.py  bench topology against the converter netlist
# ============================================================================
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subckt_body(lines, name):
    body, inside, ports = [], False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise AssertionError(f"no subcircuit {name}")


def instances(lines):
    return {words[0].lower(): words[1:] for words in lines if words[0][0].lower() == "x"}


def test_power_blocks_connects_the_blocks_as_adc_core():
    with open(os.path.join(ROOT, "spice", "adc_core.spice")) as handle:
        core = cards(handle.read())
    with open(os.path.join(ROOT, "bench", "power_blocks.sp")) as handle:
        bench = [line.split() for line in cards(handle.read())[1:]]

    top_ports, top_body = subckt_body(core, "adc_core")
    ports, body = subckt_body(core, "adc_array")
    rename = {port: port for port in ports}
    rename["gnd"] = "0"
    expected = {}
    for words in body + [top_body[0]]:
        nodes = [rename.get(word, word) for word in words[1:]]
        expected[words[0].lower()] = nodes
    placed = instances(bench)
    for name, nodes in expected.items():
        assert name in placed, f"{name} of adc_core is not in the bench"
        assert placed[name] == nodes, f"{name} is connected otherwise than in adc_core"


def test_cards_join_continuations():
    lines = cards("* note\nX1 a b\n+ c sub $ wire\n\nR1 a 0 1k\n")
    assert lines == ["X1 a b c sub", "R1 a 0 1k"]
