"""Parallel-device reduction of an extracted netlist, for simulation.

Magic extracts each finger of a drawn transistor as a device of its own, and the amplifier's
fingers make up most of the stage's devices. Fingers that share all four nets, the model and
every size are merged into one instance with m, which ngspice solves with the same currents and
charges. The kit's mismatch scales with 1/sqrt(w l mult), so mult is set to the same count and
the merged device draws the spread of the fingers' mean. Every other line is kept as it is.
"""

import argparse
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """Nets, model and sizes of a kit transistor instance, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "xX" or "fet" not in words[5]:
        return None
    nets, model, sizes = words[1:5], words[5], {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"unreadable size {word!r} in: {line}")
        if name.lower() in ("m", "mult"):
            raise NetlistError(f"already multiplied: {line}")
        sizes[name.lower()] = value
    for name in ("w", "l"):
        if name not in sizes:
            raise NetlistError(f"no {name} in: {line}")
    return nets, model, sizes


def key(nets, model, sizes):
    """Drain and source in a fixed order, with their areas and perimeters, so that a finger drawn
    the other way round still matches."""
    drain, gate, source, body = nets
    sizes = dict(sizes)
    drain_side = (drain, sizes.get("ad"), sizes.get("pd"))
    source_side = (source, sizes.get("as"), sizes.get("ps"))
    if drain_side > source_side:
        drain, source = source, drain
        for first, second in (("ad", "as"), ("pd", "ps")):
            sizes[first], sizes[second] = sizes.get(second), sizes.get(first)
    sizes = {name: value for name, value in sizes.items() if value is not None}
    return (drain, gate, source, body, model, tuple(sorted(sizes.items())))


def reduce(text):
    """The netlist with parallel fingers merged, and the counts of devices before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in logical_lines(text):
        device = transistor(line)
        if device is None:
            out.append(line)
            continue
        before += 1
        group = key(*device)
        if group not in groups:
            groups[group] = 0
            order.append(group)
            out.append(group)
        groups[group] += 1
    if before == 0:
        raise NetlistError("no transistor found")

    lines = []
    for index, item in enumerate(out):
        if isinstance(item, str):
            lines.append(item)
            continue
        drain, gate, source, body, model, sizes = item
        count = groups[item]
        words = [f"XR{index}", drain, gate, source, body, model] + [f"{name}={value}" for name, value in sizes]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, before, after = reduce(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* {args.netlist.name} with parallel fingers merged by layout/reduce.py\n" + text)
    print(f"reduce: {before} transistors to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
