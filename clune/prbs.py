"""PRBS bit streams and PWL sources."""

import numpy as np

# feedback taps (x^order + x^tap + 1) for each order
TAPS = {7: 6, 9: 5, 15: 14}

PAIRS_PER_LINE = 6


def prbs(order, count, seed=1):
    """Bits of a Fibonacci LFSR PRBS, as uint8.

    Bit n is bit[n - order] xor bit[n - tap], so PRBS7 follows
    b[n] = b[n-7] ^ b[n-6]. Bit k of the seed holds the bit sent k + 1
    places before the first one returned.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}, only {sorted(TAPS)}")
    if count < 0:
        raise ValueError(f"negative bit count {count}")
    if seed <= 0 or seed >= 1 << order:
        raise ValueError(f"PRBS{order} seed must be 1 to {(1 << order) - 1}, not {seed}")

    tap = TAPS[order]
    mask = (1 << order) - 1
    state = seed
    bits = np.zeros(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[n] = bit
    return bits


def pwl(bits, ui, edge, low, high, delay=0.0):
    """(time, value) rows of an NRZ source with linear edges.

    Bit k starts with a transition centred at delay + k*ui, and the line
    rests at low before the first bit. The edge is the full 0 to 100 %
    ramp, so its 10-90 % time is 0.8*edge. The last row holds the final
    level to the end of the last bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if not np.all(np.isfinite([ui, edge, low, high, delay])):
        raise ValueError("ui, edge, levels and delay must be finite")
    if not ui > 0 or not 0 < edge < ui:
        raise ValueError(f"need 0 < edge < ui, got edge {edge} and ui {ui}")
    if not delay >= edge / 2:
        raise ValueError(f"delay {delay} is under half the edge, so the first ramp starts before 0")

    # place a ramp at every change of level
    levels = np.where(bits == 1, high, low).astype(float)
    previous = np.concatenate(([float(low)], levels[:-1]))
    rows = [(0.0, float(low))]
    for k in np.flatnonzero(levels != previous):
        centre = delay + k * ui
        rows.append((centre - edge / 2, previous[k]))
        rows.append((centre + edge / 2, levels[k]))

    # drop a duplicate start when the first ramp begins at 0
    if len(rows) > 1 and rows[1][0] <= 0.0:
        rows.pop(0)

    rows.append((delay + len(bits) * ui, levels[-1]))
    return np.array(rows, dtype=float)


def pwl_text(pairs):
    """ngspice pwl(...) text, a few pairs a line on '+' continuation lines."""
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or len(pairs) == 0:
        raise ValueError("pairs must be rows of (time, value)")
    if not np.all(np.isfinite(pairs)):
        raise ValueError("pairs hold a NaN or infinity")
    if np.any(np.diff(pairs[:, 0]) <= 0):
        raise ValueError("PWL times must increase")

    lines = ["pwl("]
    for start in range(0, len(pairs), PAIRS_PER_LINE):
        chunk = pairs[start:start + PAIRS_PER_LINE]
        lines.append("+ " + " ".join(f"{time:.12g} {value:.6g}" for time, value in chunk))
    lines.append("+ )")
    return "\n".join(lines)
