import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cestra import dither

ROOT = Path(__file__).resolve().parent.parent
FLASH = ROOT / "spice/cestra_flash.spice"
TOP = ROOT / "spice/cestra.spice"
PERIOD = 10e-9
CLOCKS = 40


def subcircuit(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt {name} (.*?)^\.ends {name}", text, re.M | re.S)
    if not match:
        raise AssertionError(f"no subcircuit {name}")
    joined = re.sub(r"\n\+", " ", match.group(0))
    return [line.split() for line in joined.splitlines() if line[:1].lower() == "x"]


def register(text):
    """The register's stages in shift order, each with its reset value, its feedback inputs and the
    pin that the last stage drives, through a buffer or directly."""
    stages = {}
    buffers = {}
    feedback = None
    for fields in subcircuit(text, "cestra_dither"):
        cell = fields[-1]
        if cell in ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dfstp_1"):
            clock, data, reset, output = fields[1], fields[2], fields[3], fields[8]
            assert (clock, reset) == ("clk", "rstb"), fields[0]
            stages[data] = (output, 1 if cell.endswith("dfstp_1") else 0)
        elif cell == "sky130_fd_sc_hd__xnor2_1":
            assert feedback is None, "more than one feedback gate"
            feedback = (fields[1], fields[2], fields[7])
        elif cell == "sky130_fd_sc_hd__buf_1":
            buffers[fields[1]] = fields[6]
        elif cell == "sky130_fd_sc_hd__nor2_1":
            continue
        else:
            raise AssertionError(f"unexpected cell {cell} in the register")
    assert feedback is not None, "no feedback gate"
    chain, node = [], feedback[2]
    while node in stages:
        output, reset_value = stages.pop(node)
        chain.append((output, reset_value))
        node = output
    assert not stages, f"stages off the chain: {sorted(stages)}"
    last = chain[-1][0] if chain else None
    return chain, feedback, buffers.get(last, last)


def test_register_follows_the_polynomial():
    chain, (first, second, _), pin = register(FLASH.read_text())
    outputs = [output for output, _ in chain]
    assert len(chain) == dither.DEGREE
    assert pin == "dither"
    assert {outputs.index(first) + 1, outputs.index(second) + 1} == set(dither.TAPS)
    seed = sum(value << bit for bit, (_, value) in enumerate(chain))
    assert seed == dither.SEED


def test_register_is_in_the_top_cell_on_its_own_clock():
    assert not [fields for fields in subcircuit(FLASH.read_text(), "cestra_flash") if fields[-1] == "cestra_dither"]
    top = subcircuit(TOP.read_text(), "cestra")
    instances = [fields for fields in top if fields[-1] == "cestra_dither"]
    assert len(instances) == 1
    clock = instances[0][1]
    assert instances[0][2:8] == ["rstb", "dither", "ddp", "ddn", "vdd", "vss"]
    buffers = [fields for fields in top if fields[-1].startswith("sky130_fd_sc_hd__clkbuf_") and fields[-2] == clock]
    assert len(buffers) == 1 and buffers[0][1] == "clk"
    flash = [fields for fields in top if fields[-1] == "cestra_flash"]
    assert len(flash) == 1 and flash[0][3] != clock


def test_parser_sees_a_wrong_tap():
    text = FLASH.read_text().replace("xfeedback last stage14", "xfeedback last stage13")
    assert text != FLASH.read_text()
    chain, (first, second, _), _ = register(text)
    outputs = [output for output, _ in chain]
    assert {outputs.index(first) + 1, outputs.index(second) + 1} != set(dither.TAPS)


def test_sequence_is_maximal_length():
    period = 2 ** dither.DEGREE - 1
    bits = dither.sequence(2 * period + 1)
    assert np.array_equal(bits[:period], bits[period:2 * period])
    states = dither.states(period)
    packed = states @ (1 << np.arange(dither.DEGREE))
    assert len(set(packed.tolist())) == period
    assert 2 ** dither.DEGREE - 1 not in packed


def edge_before(bits, rising):
    """Time a little before the clock edge on which the dither first rises or falls."""
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1] and bits[index] == rising:
            return PERIOD / 2 + (index - 1) * PERIOD - 0.2 * PERIOD
    raise AssertionError("the record holds no such edge")


def test_register_simulated_matches_the_sequence(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    expected = dither.sequence(CLOCKS)
    times = [PERIOD * 0.4] + [PERIOD * k for k in range(1, CLOCKS)]
    rise, fall = edge_before(expected, 1), edge_before(expected, 0)
    deck = tmp_path / "register.sp"
    deck.write_text(f"""dither register and driver alone after reset
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {FLASH}
vdd vdd 0 1.8
vclock clockraw 0 pulse(0 1.8 {PERIOD / 2} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
xclock clockraw 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vreset resetraw 0 pwl(0 0 {PERIOD / 4} 0 {PERIOD / 4 + 100e-12} 1.8)
xreset resetraw 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xregister clk rstb dither ddp ddn vdd 0 cestra_dither
cload dither 0 10f
cswitchp ddp 0 10f
cswitchn ddn 0 10f
.control
set num_threads=1
tran 100p {CLOCKS * PERIOD}
""" + "".join(f"meas tran bit{k} find v(dither) at={t}\n" for k, t in enumerate(times)) + f"""meas tran makerise when v(ddn)=0.9 fall=1 from={rise}
meas tran breakrise when v(ddp)=0.9 rise=1 from={rise}
meas tran makefall when v(ddp)=0.9 fall=1 from={fall}
meas tran breakfall when v(ddn)=0.9 rise=1 from={fall}
let overlap_rise_ps = 1e12*(breakrise - makerise)
let overlap_fall_ps = 1e12*(breakfall - makefall)
print overlap_rise_ps overlap_fall_ps
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    levels = [float(value) for value in re.findall(r"^bit\d+\s*=\s*(\S+)", result.stdout, re.M)]
    assert len(levels) == CLOCKS, result.stdout[-2000:]
    assert all(level < 0.2 or level > 1.6 for level in levels), levels
    bits = [int(level > 0.9) for level in levels]
    assert bits == expected.tolist()

    # the driver makes before it breaks on both edges, like a unit's
    overlaps = [float(value) for value in re.findall(r"^overlap_(?:rise|fall)_ps\s*=\s*(\S+)", result.stdout, re.M)]
    assert len(overlaps) == 2, result.stdout[-2000:]
    assert min(overlaps) > 0, overlaps
    print(f"dither driver overlap: rise {overlaps[0]:.1f} ps, fall {overlaps[1]:.1f} ps")
