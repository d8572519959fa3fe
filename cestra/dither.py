"""The dither's pseudo-random sequence, shared by the netlist's shift register and the model."""

import numpy as np

# x^15 + x^14 + 1 in Fibonacci form with xnor feedback, so the all-zero state that the register's
# reset gives is on the sequence and the all-one state is the one it never reaches
DEGREE = 15
TAPS = (15, 14)
SEED = 0


def states(count, seed=SEED):
    """Register contents after each clock edge, bit k-1 holding stage k; the first row is the seed."""
    if count < 1:
        raise ValueError("the sequence needs at least one state")
    register = [(seed >> bit) & 1 for bit in range(DEGREE)]
    rows = np.zeros((count, DEGREE), dtype=np.int8)
    for index in range(count):
        rows[index] = register
        feedback = 1 - (register[TAPS[0] - 1] ^ register[TAPS[1] - 1])
        register = [feedback] + register[:-1]
    return rows


def sequence(count, seed=SEED):
    """The dither bit (the last stage) for successive DAC periods, starting from the seed."""
    return states(count, seed)[:, DEGREE - 1].astype(int)
