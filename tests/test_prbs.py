"""PRBS and PWL source tests."""

import numpy as np
import pytest

from clune.prbs import prbs, pwl, pwl_text


def longest_run(bits):
    longest = run = 1
    for previous, bit in zip(bits[:-1], bits[1:]):
        run = run + 1 if bit == previous else 1
        longest = max(longest, run)
    return longest


def test_prbs7_first_bits():
    # Seed 1 holds b[-1] = 1 and b[-7..-2] = 0, and b[n] = b[n-7] ^ b[n-6]:
    # b0..b4 = 0 (all taps zero), b5 = b[-2]^b[-1] = 1, b6 = b[-1]^b0 = 1,
    # b7 = b0^b1 = 0, b8 = 0, b9 = 0, b10 = b3^b4 = 0, b11 = b4^b5 = 1,
    # b12 = b5^b6 = 0, b13 = b6^b7 = 1, b14 = b7^b8 = 0, b15 = b8^b9 = 0.
    print("PRBS7 first 16 bits from seed 1")
    expected = [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0]
    assert prbs(7, 16).tolist() == expected
    assert prbs(7, 16).dtype == np.uint8


@pytest.mark.parametrize("order", [7, 9, 15])
def test_period(order):
    print(f"PRBS{order} period and balance")
    period = (1 << order) - 1
    bits = prbs(order, 2 * period + 1, seed=0x35)
    assert np.array_equal(bits[:period], bits[period:2 * period])
    assert bits[2 * period] == bits[0]
    assert int(bits[:period].sum()) == 1 << (order - 1)
    for shift in (1, period // 3, period // 2, period - 1):
        assert not np.array_equal(np.roll(bits[:period], shift), bits[:period])


def test_prbs7_runs():
    print("PRBS7 runs stay under 8 equal bits")
    bits = prbs(7, 3 * 127, seed=0x5A)
    assert longest_run(bits) == 7
    assert longest_run(prbs(9, 511)) == 9


def test_bad_order_and_seed():
    print("unknown order and zero seed are refused")
    for order in (8, 31, 0):
        with pytest.raises(ValueError):
            prbs(order, 10)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=128)


def test_pwl_rows():
    print("PWL rows of 0110 with 20 ps edges")
    ps = 1e-12
    rows = pwl([0, 1, 1, 0], 100 * ps, 20 * ps, 0.0, 0.7, delay=50 * ps)
    expected = [(0, 0), (140, 0), (160, 0.7), (340, 0.7), (360, 0), (450, 0)]
    assert rows.shape == (6, 2)
    assert np.allclose(rows[:, 0] / ps, [row[0] for row in expected], atol=1e-9)
    assert np.allclose(rows[:, 1], [row[1] for row in expected])


def test_pwl_edge_rate():
    print("PWL 10-90 % time is 0.8 of the edge")
    ps = 1e-12
    rows = pwl([1, 0, 1], 125 * ps, 15 * ps, 0.1, 0.6, delay=7.5 * ps)
    assert rows[0, 0] == 0.0 and rows[0, 1] == 0.1
    assert rows[1, 0] == pytest.approx(15 * ps) and rows[1, 1] == 0.6
    times, values = rows[:, 0], rows[:, 1]
    fine = np.linspace(0, 20 * ps, 20001)
    wave = np.interp(fine, times, values)
    t10 = fine[np.argmax(wave >= 0.15)]
    t90 = fine[np.argmax(wave >= 0.55)]
    assert t90 - t10 == pytest.approx(12 * ps, abs=0.01 * ps)
    assert np.interp(132.5 * ps, times, values) == pytest.approx(0.35)
    assert np.interp(257.5 * ps, times, values) == pytest.approx(0.35)


def test_pwl_refuses_bad_input():
    print("PWL refuses bad bits, edges and delays")
    ps = 1e-12
    with pytest.raises(ValueError):
        pwl([0, 2, 1], 100 * ps, 20 * ps, 0, 1, delay=10 * ps)
    with pytest.raises(ValueError):
        pwl([], 100 * ps, 20 * ps, 0, 1, delay=10 * ps)
    with pytest.raises(ValueError):
        pwl([0, 1], 100 * ps, 100 * ps, 0, 1, delay=50 * ps)
    with pytest.raises(ValueError):
        pwl([0, 1], 100 * ps, 20 * ps, 0, 1, delay=5 * ps)
    with pytest.raises(ValueError):
        pwl([0, 1], 100 * ps, 20 * ps, 0, float("nan"), delay=10 * ps)


def test_pwl_text():
    print("PWL text keeps short lines and every number")
    rows = pwl(prbs(7, 254), 125e-12, 15e-12, 0.0, 0.7, delay=20e-12)
    text = pwl_text(rows)
    lines = text.splitlines()
    assert lines[0] == "pwl("
    assert lines[-1] == "+ )"
    assert all(line.startswith("+ ") for line in lines[1:])
    assert max(len(line) for line in lines) < 400
    numbers = np.array(" ".join(line[2:] for line in lines[1:-1]).split(), dtype=float)
    assert np.allclose(numbers.reshape(-1, 2), rows, rtol=1e-11, atol=0)
    with pytest.raises(ValueError):
        pwl_text([(0, 0), (0, 1)])
    with pytest.raises(ValueError):
        pwl_text([(0, 0), (1e-9, float("nan"))])
    with pytest.raises(ValueError):
        pwl_text([])
