# ----------------------------------------------------------------------------
# test_bench_nodes.py    probed nodes exist in the extracted macro
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from leapfrog.netlist import net_names

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

# Inner nodes of the filter under test (instance xdut) and of a core placed
# alone (instance xcore), each in the flat form of its extraction
PREFIXES = {"xdut": "highpass", "xcore": "core"}
NODE = re.compile(r"\b(xdut|xcore)\.([A-Za-z0-9_.]+)")

SOURCES = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.spice"),
                  *ROOT.glob("benches/*.py"), *ROOT.glob("benches/model/*.sp"),
                  *ROOT.glob("sweeps/*.sp"), *ROOT.glob("sweeps/*.py")])


def code_lines(path):
    """Lines of a deck or script without its comments."""
    mark = "#" if path.suffix == ".py" else "*"
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split(";")[0] if mark == "*" else line
        if not text.lstrip().startswith(mark):
            yield number, text


def named_nodes():
    found = []
    for path in SOURCES:
        for number, text in code_lines(path):
            for prefix, node in NODE.findall(text):
                found.append((f"{path.relative_to(ROOT)}:{number}", prefix, node))
    return found


def nets(cell):
    try:
        return net_names(EXTRACTED / f"{cell}.spice")
    except ValueError as error:
        raise AssertionError(str(error)) from None


def test_benches_name_inner_nodes():
    prefixes = {prefix for _, prefix, _ in named_nodes()}
    assert prefixes == set(PREFIXES), f"expected probes under {sorted(PREFIXES)}, found {sorted(prefixes)}"


@pytest.mark.parametrize("prefix", sorted(PREFIXES))
def test_every_named_node_is_an_extracted_net(prefix):
    known = nets(PREFIXES[prefix])
    missing = [(place, node) for place, found, node in named_nodes()
               if found == prefix and node not in known]
    assert not missing, f"nodes that the extracted {PREFIXES[prefix]} lacks: {missing}"
