"""Runs a residue-path deck at the trim code that the leakage bench's search picks at the corner.

    python3 -m cestra.trimmed DECK FIGURE [FIGURE ...]

The deck keeps its own .param trim as a default for running it alone; the code found here and the
corner's parameters are set after the deck's defaults, where ngspice takes the last definition.
"""

import sys
from pathlib import Path

from cestra import leakage_bench as bench


def split_deck(text):
    """The deck's circuit (without its title and its own includes of the project's blocks) and its
    control block."""
    lines = text.splitlines()[1:]
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        stop = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise bench.BenchError("the deck has no .control block") from None
    circuit = [line for line in lines[:start] if not line.lower().startswith(".include spice/")]
    return "\n".join(circuit), "\n".join(lines[start + 1:stop])


def corner_parameters(header):
    return [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param ")]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m cestra.trimmed DECK FIGURE [FIGURE ...]", file=sys.stderr)
        return 2
    deck, names = Path(argv[0]), argv[1:]
    try:
        directory, header, netlist, mode, _ = bench.corner()
        circuit, control = split_deck(deck.read_text())
        simulator = bench.Simulator(directory, header, netlist)
        code = bench.search_code(simulator, mode)[0]
        parameters = "\n".join(corner_parameters(header) + [f".param trim={code}"])
        text = simulator.run(deck.stem, f"{circuit}\n{parameters}", control)
    except (OSError, bench.BenchError) as error:
        print(f"{deck.stem}: {error}", file=sys.stderr)
        return 1

    figures = {name: bench.printed(text, name) for name in names}
    missing = [name for name, values in figures.items() if not values]
    if missing:
        print(f"{deck.stem}: the deck printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    for name, values in figures.items():
        print(f"{name} = {values[-1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
