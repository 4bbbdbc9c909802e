# Block measurement helpers for the model

import pytest

from clune import blocks, detector, spice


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


def test_receiver_start_renames_the_receiver_only():
    print("driver fixture nodesets as the start of its ramp twin")
    nodesets = "\n".join([
        ".nodeset v(vdd)=0.665",
        ".nodeset v(pad_d34)=0.665",
        ".nodeset v(in_d34)=0.665",
        ".nodeset v(xdrv_d34.a)=0",
        ".nodeset v(rx_d34)=0.261",
        ".nodeset v(xrise_d34.x)=0.5",
        ".nodeset v(xrise_d3.x)=0.4",
    ]) + "\n"
    start = blocks.receiver_start(nodesets, "d34", "r34").splitlines()
    assert start == [".nodeset v(rx_r34)=0.261", ".nodeset v(xrise_r34.x)=0.5"]


@pytest.mark.parametrize("nodesets", ["", ".nodeset v(pad_d34)=0.665\n", ".nodeset v(rx_d34)=\n",
                                      "v(rx_d34)=0.26\n"])
def test_receiver_start_garbled_fails(nodesets):
    print(f"nodesets {nodesets!r}")
    with pytest.raises(spice.SimulationError):
        blocks.receiver_start(nodesets, "d34", "r34")


def test_strobe_codes_cover_both_ends():
    print("strobe codes measured")
    codes = blocks.strobe_codes()
    assert codes[0] == 0 and codes[-1] == (1 << blocks.STROBE_BITS) - 1
    assert all(b > a for a, b in zip(codes, codes[1:]))


def sampler_rows(order):
    """Copies 1 ps apart: new data early, old late, pushed out near the decision point at 5.5 ps."""
    rows = []
    for step in range(12):
        offset = step * 1e-12
        decision = 1 if step <= 5 else -1
        delay = 10e-12 + (8e-12 if step in (4, 5, 6, 7) else 0.0)
        rows.append((offset, decision, delay))
    return rows if order == "forward" else rows[::-1]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_aperture_known_rows(order):
    print(f"aperture from rows in {order} order")
    aperture, fastest, flip = blocks.aperture_from(sampler_rows(order))
    assert aperture == pytest.approx(3e-12)
    assert fastest == pytest.approx(10e-12)
    assert flip == pytest.approx(5.5e-12)
    assert blocks.coarse_flip(sampler_rows(order)) == pytest.approx(5.5e-12)


def test_aperture_counts_an_unresolved_copy_as_slow():
    print("a metastable copy inside the aperture")
    rows = sampler_rows("forward")
    rows[8] = (8e-12, 0, float("inf"))
    assert blocks.aperture_from(rows)[0] == pytest.approx(4e-12)


@pytest.mark.parametrize("change", ["swapped", "double", "unsettled", "short", "nan"])
def test_aperture_garbled_fails(change):
    print(f"sampler rows with {change}")
    rows = sampler_rows("forward")
    if change == "swapped":
        rows = [(offset, -decision, delay) for offset, decision, delay in rows]
    elif change == "double":
        rows[1] = (1e-12, -1, 10e-12)
    elif change == "unsettled":
        rows[0] = (0.0, 1, 20e-12)
    elif change == "short":
        rows = rows[:4]
    else:
        rows[3] = (3e-12, 1, float("nan"))
    with pytest.raises(spice.SimulationError):
        blocks.aperture_from(rows)


def test_operating_points_retry_with_the_shunt(monkeypatch, tmp_path):
    print("a fixture with no cold operating point is retried with the 1 Tohm shunt, and fails if that fails too")
    calls = []

    def operating_point(circuit, name, folder, free=()):
        calls.append(name)
        if "d16" in circuit and detector.SHUNT not in circuit:
            raise spice.SimulationError(f"{name}: ngspice failed (exit 1)")
        if "d20" in circuit:
            raise spice.SimulationError(f"{name}: ngspice failed (exit 1)")
        return f"* {name}\n"
    monkeypatch.setattr(blocks, "front_end", lambda text: text)
    monkeypatch.setattr(detector, "operating_point", operating_point)
    found = blocks.operating_points({"d12": "fixture d12\n", "d16": "fixture d16\n"}, "shape_rise", tmp_path)
    assert calls == ["shape_rise_op_d12", "shape_rise_op_d16", "shape_rise_op_d16_shunt"]
    assert found == "* shape_rise_op_d12\n* shape_rise_op_d16_shunt\n"
    with pytest.raises(spice.SimulationError):
        blocks.operating_points({"d20": "fixture d20\n"}, "shape_rise", tmp_path)


def shape_fixtures_failing(monkeypatch, failing):
    """Shape fixtures whose operating point fails at the given codes."""
    monkeypatch.setattr(blocks, "shape_fixtures", lambda kind, code: {f"d{code}": f"* d{code}\n", f"r{code}": f"* r{code}\n"})

    def points(fixtures, name, folder, twins=None):
        code = int(next(iter(fixtures))[1:])
        if code in failing:
            raise spice.SimulationError(f"shape_op_d{code}: no operating point")
        return f".nodeset v(x_d{code})=0.1\n"
    monkeypatch.setattr(blocks, "operating_points", points)


def test_shape_codes_step_past_a_fixture_without_operating_point(monkeypatch, tmp_path):
    print("code 4 has no operating point, so the fit takes code 5; codes that converge stay")
    shape_fixtures_failing(monkeypatch, {4})
    codes, fixtures, nodesets = blocks.settled_shape_codes("rise", [4, 13, 20], tmp_path)
    assert codes == [5, 13, 20]
    assert sorted(fixtures) == ["d13", "d20", "d5", "r13", "r20", "r5"]
    assert nodesets.count(".nodeset") == 3

    print("a replacement never repeats a code already in the fit")
    shape_fixtures_failing(monkeypatch, {4, 5})
    codes, _, _ = blocks.settled_shape_codes("rise", [3, 4], tmp_path)
    assert codes == [3, 6]


def test_shape_codes_fail_when_no_neighbour_converges(monkeypatch, tmp_path):
    print("codes 4 to 6 without an operating point fail the fit")
    shape_fixtures_failing(monkeypatch, {4, 5, 6})
    with pytest.raises(spice.SimulationError, match="codes 4 to 6"):
        blocks.settled_shape_codes("rise", [4, 13], tmp_path)
