# Block measurement helpers for the model

import pytest

from clune import blocks, spice


def test_parse_shapes_known_log():
    print("shape search lines for two codes")
    log = "\n".join([
        "SHAPE 8 driver 0 0.30 0.31 0.040 0.042",
        "other text",
        "SHAPE 8 ramp 0 0.32 0.33 0.043 0.045",
    ])
    levels = blocks.parse_shapes(log, [8])
    assert levels["driver"][0] == pytest.approx(41.0)
    assert levels["ramp"][0] == pytest.approx(44.0)


@pytest.mark.parametrize("log", [
    "SHAPE 8 driver 0 0.30 0.31 0.040",
    "SHAPE 8 square 0 0.30 0.31 0.040 0.042\nSHAPE 8 ramp 0 0.32 0.33 0.043 0.045",
    "SHAPE 8 driver 0 0.30 x 0.040 0.042\nSHAPE 8 ramp 0 0.32 0.33 0.043 0.045",
    "SHAPE 8 driver 1 0.0 0.002 0.0 0.001\nSHAPE 8 ramp 0 0.32 0.33 0.043 0.045",
    "SHAPE 8 driver 0 2.49 2.5 0.2 0.0\nSHAPE 8 ramp 0 0.32 0.33 0.043 0.045",
    "SHAPE 8 driver 0 0.30 0.31 0.040 0.042",
    "",
])
def test_parse_shapes_garbled_fails(log):
    print(f"garbled shape log {log!r}")
    with pytest.raises(spice.SimulationError):
        blocks.parse_shapes(log, [8])


def test_parse_noise():
    print("integrated noise from a print line")
    assert blocks.parse_noise("No. of Data Rows : 1\nonoise_total = 2.500000e-04\n") == pytest.approx(2.5e-4)
    for log in ("", "onoise_total = nan", "onoise_total = -1e-4", "onoise_total = x"):
        with pytest.raises(spice.SimulationError):
            blocks.parse_noise(log)


def test_replace_once_needs_exactly_one_match():
    print("fixture line substitution")
    text = "xdrv_a in_a pad_a vdd 0 plate_driver\nxch_a pad_a 0 0 0 0 rx_a\n"
    assert "vramp" in blocks.replace_once(text, r"^xdrv_a .*plate_driver$", "vramp_a r 0 0", "ramp")
    with pytest.raises(spice.SimulationError):
        blocks.replace_once(text, r"^xdrv_b .*$", "x", "ramp")
    with pytest.raises(spice.SimulationError):
        blocks.replace_once(text + text, r"^xdrv_a .*plate_driver$", "x", "ramp")


def test_strobe_codes_cover_both_ends():
    print("strobe codes measured")
    codes = blocks.strobe_codes()
    assert codes[0] == 0 and codes[-1] == (1 << blocks.STROBE_BITS) - 1
    assert all(b > a for a, b in zip(codes, codes[1:]))
