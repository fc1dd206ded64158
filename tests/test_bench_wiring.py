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
