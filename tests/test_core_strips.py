import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import core_strips  # noqa: E402


def test_strips_are_current():
    text = core_strips.CORE.read_text()
    assert core_strips.render(text) == text


def test_strip_keeps_the_value():
    # N strips of l carry N heads: N (l + HEAD) equals one device of L plus its head
    for name, top, bottom, length, count, comment in core_strips.CTAT:
        line = core_strips.strips(name, top, bottom, length, count, comment)[0]
        strip = float(line.split("l=")[1].split()[0])
        assert abs(count * (strip + core_strips.HEAD) - (length + core_strips.HEAD)) < 0.01 * count
