import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def instances(lines):
    return [line.split() for line in lines if line[:1].lower() in ("x", "c") and not line.startswith("cload")]


def top_wiring():
    # body of the roan_vref subcircuit, in the bench's node names
    text = (ROOT / "cells/roan_vref.spice").read_text().lower().splitlines()
    body = text[text.index(".subckt roan_vref vdda vssa en mode vref") + 1:text.index(".ends roan_vref")]
    rename = {"vssa": "0"}
    return [[rename.get(field, field) for field in fields] for fields in instances(body)]


def test_loop_bench_copies_the_top():
    bench = (ROOT / "benches/loop.sp").read_text().lower().splitlines()
    copy = [fields for fields in instances(bench) if fields[0] not in ("vinj", "iinj")]
    expected = top_wiring()
    for fields in expected:
        if fields[-1] == "vref_opamp":
            # the loop is opened at the op-amp output
            fields[fields.index("vg")] = "vgx"
    assert copy == expected


def test_opening_is_at_the_op_amp_output():
    bench = (ROOT / "benches/loop.sp").read_text().lower()
    assert "vinj vgx vg dc 0 ac 1" in bench
    assert "iinj 0 vg dc 0 ac 0" in bench


def test_deadzone_bench_copies_the_top():
    # VG is held there from outside the IP, so the copy must be the top itself
    bench = (ROOT / "benches/deadzone.sp").read_text().lower().splitlines()
    copy = [fields for fields in instances(bench) if fields[0] not in ("xrfr", "xpfr")]
    assert copy == top_wiring()
