"""Bench reference of the sign-off deck against the corners of hadris.bench"""

from pathlib import Path

import pytest

from hadris import bench, spice

ROOT = Path(__file__).resolve().parents[1]

# The rppd reference of benches/amp.sp moves with its temperature
# coefficient, so at ss_cold it gives 7.13 uA where hadris.bench sets 7 uA.
AGREEMENT = 0.025


def reference_lines():
    """Return the reference's element lines from benches/amp.sp"""
    lines = (ROOT / "benches/amp.sp").read_text().splitlines()
    start = lines.index("* Bench reference that follows the corner as the PTAT bias will")
    block = []
    for line in lines[start:]:
        if not line.strip():
            break
        if not line.startswith("*"):
            block.append(line)
    if [line.split()[0] for line in block] != ["bptat", "xrptat", "vsense"]:
        raise AssertionError(f"unexpected reference lines in benches/amp.sp: {block}")
    return block


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_reference_follows_the_corner(tmp_path, corner):
    deck = "\n".join([
        "Bench reference alone",
        bench.header(corner, []),
        *reference_lines(),
        ".control",
        "op",
        "let iref_ua = i(vsense) * 1e6",
        "print iref_ua",
        ".endc",
        ".end",
    ]) + "\n"
    print(f"running the reference at {corner}")
    current = spice.run(deck, tmp_path, name="reference.sp", expect=["iref_ua"])["iref_ua"]
    fixed = bench.CORNERS[corner].iref * 1e6
    print(f"{corner}: {current:.3f} uA from the rppd reference, {fixed:.3f} uA in hadris.bench")
    assert current == pytest.approx(fixed, rel=AGREEMENT)
    if corner == "tt":
        assert current == pytest.approx(10.0, rel=0.002)
