"""The stability bench wires the channel leaf by leaf; it must keep the levels' leaves."""

from collections import Counter
from pathlib import Path

ROOT = Path(__file__).parent.parent


def leaf_instances(text, subckt=None):
    lines, inside = [], subckt is None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = subckt is None or words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = subckt is None
            continue
        if inside and words[0].lower().startswith("x"):
            cell = next((word for word in words if word.startswith("obl_") and "=" not in word), None)
            if cell and cell not in ("obl_rcg_stage", "obl_biquad", "obl_channel"):
                parameters = tuple(sorted(word for word in words if "=" in word))
                lines.append((cell, parameters))
    return Counter(lines)


def test_stability_bench_keeps_the_leaves_of_the_levels():
    levels = Counter()
    for name in ("obl_rcg_stage", "obl_biquad", "obl_channel"):
        levels += leaf_instances((ROOT / "levels" / f"{name}.sp").read_text(), name)
    bench = leaf_instances((ROOT / "benches" / "stability.sp").read_text(), "probed_channel")
    assert sum(levels.values()) == 15
    assert bench == levels


def test_a_changed_parameter_is_seen():
    text = (ROOT / "levels" / "obl_biquad.sp").read_text()
    changed = text.replace("cunit=", "cunit=2*", 1)
    assert leaf_instances(changed, "obl_biquad") != leaf_instances(text, "obl_biquad")


def subcircuits():
    """Instance lines of every subcircuit in cells and levels, by name."""
    bodies = {}
    for path in list((ROOT / "cells").glob("*.sp")) + list((ROOT / "levels").glob("*.sp")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                bodies[name] = {}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0].lower().startswith("x"):
                model = next(word for word in reversed(words) if "=" not in word)
                bodies[name][words[0].lower()] = model
    return bodies


def headroom_devices():
    text = (ROOT / "benches" / "headroom.sp").read_text()
    devices = []
    for line in text.splitlines():
        if line.strip().startswith("set devices = ("):
            inside = line.split("(", 1)[1].rsplit(")", 1)[0].split()
            devices += [word for word in inside if word != "$devices"]
    return devices


def resolve(bodies, device):
    """The model of an instance path below the channel, or None."""
    cell = "obl_channel"
    for part in device.split("."):
        if part not in bodies.get(cell, {}):
            return None
        cell = bodies[cell][part]
    return cell


def test_headroom_devices_are_nmos_of_the_channel():
    bodies = subcircuits()
    devices = headroom_devices()
    assert len(devices) == 24
    for device in devices:
        assert resolve(bodies, device) == "sg13_lv_nmos", device


def test_a_renamed_device_is_seen():
    bodies = subcircuits()
    assert resolve(bodies, "xbuffer.xsp") == "sg13_lv_nmos"
    assert resolve(bodies, "xbuffer.xsq") is None
    assert resolve(bodies, "xbuffer.xfp.xsp") is None
    assert resolve(bodies, "xshaper.xgf1") == "obl_gm"


def test_every_channel_bench_checks_its_bias():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        if "obl_channel" in text or "probed_channel" in text:
            assert "bias_ok" in text or "code_ok" in text, f"{deck.name} has no bias check"
