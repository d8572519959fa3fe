import os
import re
import subprocess
from pathlib import Path

import pytest

from layout import reduce

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("XR")]


def test_fingers_merge_with_their_count():
    text, before, after = reduce.reduce((CASES / "fingers.spice").read_text())
    assert (before, after) == (4, 2)
    merged, single = devices(text)
    assert merged.endswith("m=3 mult=3")
    assert " h " in single and "m=" not in single


def test_reversed_finger_keeps_its_areas():
    text, _, _ = reduce.reduce((CASES / "fingers.spice").read_text())
    merged = devices(text)[0]
    assert merged.split()[1:5] == ["d", "g", "s", "b"]
    assert "ad=0.29" in merged and "as=0.58" in merged


def test_other_lines_are_kept():
    text, _, _ = reduce.reduce((CASES / "fingers.spice").read_text())
    assert "C0 d s 1.5f" in text and ".ends fingers" in text


def test_garbled_size_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l\n")


def test_multiplied_input_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n")


def test_no_transistor_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce("R0 a b 1k\n")


def drain_current(tmp_path, netlist, name):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(
        f"fingers {name}\n.lib {KIT} tt\n{netlist}\n"
        "vd d 0 1.2\nvg g 0 0.9\nvh h 0 0.7\nxdut d g h 0 0 fingers\n"
        ".control\nop\nprint -i(vd)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"-i\(vd\) = (\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return float(found.group(1))


def test_reduced_fingers_carry_the_same_current(tmp_path):
    original = (CASES / "fingers.spice").read_text()
    reduced, _, _ = reduce.reduce(original)
    drawn = drain_current(tmp_path, original, "drawn")
    merged = drain_current(tmp_path, reduced, "merged")
    assert drawn > 1e-5
    assert merged == pytest.approx(drawn, rel=1e-6)
