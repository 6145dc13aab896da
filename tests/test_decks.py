"""Every instance of a project subcircuit in the benches and hand-written netlists has as many
nodes as the subcircuit has ports, so a port removed from a cell cannot leave a deck that only
fails when it runs."""
from pathlib import Path

import pytest

from model import measure

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build/netlists"
DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.spice")) \
    + sorted((ROOT / "spice").glob("*.spice"))


def cards(path):
    """The file's cards through the project's reader; a bench deck's first line is its title."""
    return measure.spice_lines(path, top=path.suffix == ".sp")


def subcircuit_ports(paths):
    ports = {}
    for path in paths:
        for card in cards(path):
            words = card.split()
            if words[0] == ".subckt":
                ports[words[1]] = len([w for w in words[2:] if "=" not in w])
    return ports


@pytest.fixture(scope="module")
def ports():
    leaves = sorted(NETLISTS.glob("*.spice"))
    assert leaves, "build/netlists holds no netlist: run make netlists first"
    return subcircuit_ports(leaves + DECKS)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_instances_match_their_ports(ports, deck):
    wrong = []
    for card in cards(deck):
        words = card.replace("(", " ").replace(")", " ").split()
        if not words[0].startswith("x"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        name = nodes[-1]
        if name in ports and len(nodes) - 1 != ports[name]:
            wrong.append(f"{words[0]}: {len(nodes) - 1} nodes for {name} of {ports[name]} ports")
    assert not wrong, "; ".join(wrong)
