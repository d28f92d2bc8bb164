import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
# bench decks that seed the operating point of an AC or noise run from a settled transient
SEEDED = ["loop", "psrr", "noise"]
# foreach variable prefix of each cell's inner nodes
CELLS = {"u": "vref_startup", "w": "vref_bias", "y": "vref_opamp"}


def inner_nodes(cell):
    """Nets of a cell that are neither ports nor kit-internal, from its instance lines."""
    lines = (ROOT / "cells" / f"{cell}.spice").read_text().lower().splitlines()
    ports = set(next(line for line in lines if line.startswith(".subckt")).split()[2:])
    nodes = set()
    for line in lines:
        if line.startswith("x"):
            fields = line.split("$")[0].split()
            model = next(index for index, field in enumerate(fields) if field.startswith("sky130_"))
            nodes.update(fields[1:model])
    return nodes - ports


def seeded(bench, prefix):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().lower().splitlines()
    param = next(line for line in lines if line.startswith(".param") and f" {prefix}_" in line)
    return {field.split("=")[0][len(prefix) + 1:] for field in param.split()[1:]}


@pytest.mark.parametrize("bench", SEEDED)
@pytest.mark.parametrize("prefix", CELLS)
def test_every_inner_node_is_seeded(bench, prefix):
    assert seeded(bench, prefix) == inner_nodes(CELLS[prefix])


def test_noise_seeds_as_psrr():
    # the same settled-state seeding, written twice
    def seeding(bench):
        lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        return [line for line in lines if line.startswith((".param", ".nodeset", "foreach n", "save "))]
    assert seeding("noise") == seeding("psrr")
