"""Lane bit recovery, eye, margins and energy."""

from pathlib import Path

import numpy as np
import pytest

from clune import lane, spice, strobe

VDD = 0.7
STEP = 1e-12


def square(time, period, delay, high=VDD):
    """Square wave with 50 % duty, rising at delay + k * period, with 2 ps edges."""
    phase = np.mod(time - delay, period) / period
    wave = np.where(phase < 0.5, high, 0.0)
    return np.convolve(wave, np.ones(2) / 2, mode="same")


def nrz(time, bits, ui, delay):
    index = np.clip(((time - delay) // ui).astype(int), 0, len(bits) - 1)
    return np.where(np.asarray(bits)[index] > 0, VDD, 0.0)


def word_waves(words, clock_delay):
    """RX word clock and eight word lines that change at the clock's falling edges."""
    time = np.arange(0, len(words) * lane.WORD, STEP)
    waves = {"time": time, "v(clk1g_rx)": square(time, lane.WORD, clock_delay)}
    launch = clock_delay + lane.WORD / 2
    for bit, net in enumerate(lane.WORD_NETS):
        waves[f"v({net})"] = nrz(time, [word[bit] for word in words], lane.WORD, launch - lane.WORD)
    return waves


def test_recover_reads_w0_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0, 0],
             [0, 0, 0, 0, 1, 1, 1, 1], [1, 0, 1, 0, 1, 0, 1, 0]]
    waves = word_waves(words, 100e-12)
    bits, reads = lane.recover(waves, VDD, 0.0)
    assert len(reads) == 5
    assert bits.tolist() == sum(words, [])


def test_recover_needs_word_clock_edges():
    waves = word_waves([[0] * 8] * 3, 100e-12)
    with pytest.raises(spice.SimulationError):
        lane.recover(waves, VDD, 2.5e-9)


def eye_waves(data_crossings, strobe_edges):
    """Differential data toggling at the given crossings, and a strobe pair."""
    time = np.arange(0, 3e-9, 0.25e-12)
    sign = np.ones_like(time)
    for crossing in data_crossings:
        sign[time >= crossing] *= -1
    strobe_wave = np.zeros_like(time)
    for edge in strobe_edges:
        strobe_wave[(time >= edge) & (time < edge + lane.UI)] = VDD
    return {
        "time": time,
        "v(xrx.data_nrz)": VDD / 2 + sign * VDD / 2,
        "v(xrx.data_nrzb)": VDD / 2 - sign * VDD / 2,
        "v(xrx.xback.strobe)": strobe_wave,
        "v(xrx.xback.strobe_b)": VDD - strobe_wave,
    }


def test_eye_known_width_and_worst_family():
    # crossings every UI, each pushed 10 ps late on the odd UIs
    grid = 200e-12 + lane.UI * np.arange(20)
    crossings = grid + np.where(np.arange(20) % 2, 10e-12, 0.0)
    edges = 200e-12 + lane.UI / 2 + 2 * lane.UI * np.arange(10)
    widths, _ = lane.eye(eye_waves(crossings, edges), VDD, 0.0, 3e-9)

    # even strobes sit between an on-time and a late crossing: eye 135 ps, clipped to 1 UI
    assert widths["even"] == pytest.approx(1.0, abs=0.01)

    # odd strobes see a late crossing before and an on-time one after: 115 ps
    assert widths["odd"] == pytest.approx(115 / 125, abs=0.01)


def test_sampling_margins_known_gaps_both_orders():
    crossings = 200e-12 + lane.UI * np.arange(20)

    # even strobes 40 ps after a crossing, odd ones 70 ps after, so 55 ps before the next
    even = 200e-12 + 40e-12 + 2 * lane.UI * np.arange(1, 9)
    odd = 200e-12 + 70e-12 + lane.UI + 2 * lane.UI * np.arange(1, 8)
    waves = eye_waves(crossings, even)
    waves["v(xrx.xback.strobe_b)"] = eye_waves(crossings, odd)["v(xrx.xback.strobe)"]
    margins = lane.sampling_margins(waves, VDD, 0.0, 3e-9)
    assert margins["even"] == pytest.approx(40e-12, abs=0.5e-12)
    assert margins["odd"] == pytest.approx(55e-12, abs=0.5e-12)

    # the same with the samplers swapped
    waves["v(xrx.xback.strobe)"], waves["v(xrx.xback.strobe_b)"] = waves["v(xrx.xback.strobe_b)"], waves["v(xrx.xback.strobe)"]
    margins = lane.sampling_margins(waves, VDD, 0.0, 3e-9)
    assert margins["even"] == pytest.approx(55e-12, abs=0.5e-12)
    assert margins["odd"] == pytest.approx(40e-12, abs=0.5e-12)


def test_sampling_margins_need_crossings_and_edges():
    edges = 260e-12 + 2 * lane.UI * np.arange(8)
    with pytest.raises(ValueError):
        lane.sampling_margins(eye_waves([], edges), VDD, 0.0, 3e-9)
    with pytest.raises(ValueError):
        lane.sampling_margins(eye_waves(200e-12 + lane.UI * np.arange(20), []), VDD, 0.0, 3e-9)


def test_supply_energy_sign_and_scale():
    time = np.arange(0, 2e-9, 1e-12)
    waves = {"time": time, "i(vtx)": np.full_like(time, -1e-3), "i(vrx)": np.full_like(time, -0.5e-3)}

    # 1.5 mA at 0.7 V for 125 ps is 0.13125 pJ a bit
    assert lane.supply_energy(waves, VDD, 0.5e-9, 1.5e-9) == pytest.approx(0.13125, rel=1e-6)


GROUP_CURRENTS = {"tree": 1.0e-3, "plate": 0.2e-3, "det": 0.4e-3, "count": 0.1e-3,
                  "latch": 0.3e-3, "strobe": 0.6e-3, "demux": 0.25e-3}


def group_waves(currents):
    """Supply and group source currents in ngspice's sign, each supply carrying its own groups."""
    time = np.arange(0, 2e-9, 1e-12)
    waves = {"time": time}
    for supply in lane.SUPPLIES:
        drawn = sum(value for group, value in currents.items() if lane.GROUPS[group] == supply)
        waves[f"i({supply})"] = np.full_like(time, -drawn)
    for group, value in currents.items():
        waves[f"i(vgroup_{group})"] = np.full_like(time, -value)
    return waves


def test_group_energy_known_answer():
    groups = lane.group_energy(group_waves(GROUP_CURRENTS), VDD, 0.5e-9, 1.5e-9)

    # 1 mA at 0.7 V for 125 ps is 0.0875 pJ a bit
    assert groups["tree"] == pytest.approx(0.0875, rel=1e-6)
    assert groups["strobe"] == pytest.approx(0.0525, rel=1e-6)
    assert groups["count"] == pytest.approx(0.00875, rel=1e-6)
    total = lane.supply_energy(group_waves(GROUP_CURRENTS), VDD, 0.5e-9, 1.5e-9)
    assert total == pytest.approx(2.85 * 0.0875, rel=1e-6)
    assert lane.check_groups(groups, total) == pytest.approx(total, rel=1e-6)


def test_group_energy_follows_each_source_both_orders():
    swapped = dict(GROUP_CURRENTS, tree=GROUP_CURRENTS["plate"], plate=GROUP_CURRENTS["tree"])
    groups = lane.group_energy(group_waves(swapped), VDD, 0.5e-9, 1.5e-9)
    assert groups["tree"] == pytest.approx(0.0175, rel=1e-6)
    assert groups["plate"] == pytest.approx(0.0875, rel=1e-6)

    # the sum check does not depend on the order of the groups
    total = lane.supply_energy(group_waves(swapped), VDD, 0.5e-9, 1.5e-9)
    backwards = dict(reversed(list(groups.items())))
    assert lane.check_groups(backwards, total) == pytest.approx(lane.check_groups(groups, total))


def test_group_sum_within_one_percent():
    groups = {group: 0.01 for group in lane.GROUPS}
    assert lane.check_groups(groups, 0.0695) == pytest.approx(0.07)
    with pytest.raises(ValueError, match="add up"):
        lane.check_groups(groups, 0.0685)
    with pytest.raises(ValueError, match="add up"):
        lane.check_groups(dict(groups, det=-0.01), 0.07)


def test_missing_group_source_fails():
    waves = group_waves(GROUP_CURRENTS)
    del waves["i(vgroup_count)"]
    with pytest.raises(ValueError, match="vgroup_count"):
        lane.group_energy(waves, VDD, 0.5e-9, 1.5e-9)

    waves = group_waves(GROUP_CURRENTS)
    del waves["i(vrx)"]
    with pytest.raises(ValueError, match="vrx"):
        lane.supply_energy(waves, VDD, 0.5e-9, 1.5e-9)

    groups = {group: 0.01 for group in lane.GROUPS if group != "count"}
    with pytest.raises(ValueError, match="count"):
        lane.check_groups(groups, 0.06)
    with pytest.raises(ValueError):
        lane.check_groups({group: 0.01 for group in lane.GROUPS}, float("nan"))


def test_deck_feeds_every_group_from_its_side(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = lane.deck(lane.Codes(30, 30, 30, 30, 60), [0, 1] * 16, 2e-9, "* lane", [])
    lines = text.splitlines()
    assert "vgroup_tree vdd_tree vdd_tx 0" in lines
    assert "vgroup_demux vdd_demux vdd_rx 0" in lines
    assert sum(line.startswith("vgroup_") for line in lines) == len(lane.GROUPS)

    # no IP instance takes a supply straight
    instances = [line for line in lines if line.startswith(("xtx ", "xrx "))]
    assert len(instances) == 2
    assert not any(" vdd_tx " in line or " vdd_rx " in line for line in instances)
    written = next(line for line in lines if line.startswith("wrdata"))
    assert all(current in written.split() for current in lane.supply_currents())


def subcircuits(path):
    """Ports and instance lines of each subcircuit in a netlist, with continuation lines joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    found, name = {}, None
    for line in joined:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def test_every_lane_device_sits_in_one_group():
    root = Path(__file__).resolve().parent.parent / "netlist"
    levels = {**subcircuits(root / "tx_lane.spice"), **subcircuits(root / "rx_lane.spice")}
    ports = {port for name in ("tx_lane", "rx_lane") for port in levels[name][0] if port.startswith("vdd")}
    assert ports == {f"vdd_{group}" for group in lane.GROUPS}

    # every cell takes one group port of its own level, and no cell a plain vdd
    for name in ("tx_lane", "rx_lane", "rx_back"):
        own, instances = levels[name]
        for words in instances:
            supplies = {node for node in words[1:-1] if node.startswith("vdd")}
            assert supplies and supplies <= set(own), f"{name}.{words[0]} takes {supplies}"
            assert "vdd" not in supplies, f"{name}.{words[0]} takes a plain vdd"
            if words[-1] not in levels:
                assert len(supplies) == 1, f"{name}.{words[0]} takes {supplies}"


def test_capture_margins_levels():
    time = np.arange(0, 4e-9, STEP)
    waves = {"time": time, "v(clk1g_rx)": square(time, lane.WORD, 100e-12),
             "v(xrx.xback.clk2g)": square(time, lane.WORD / 2, 100e-12)}

    # streams that change 30 ps after each clock edge
    for net in ("even", "odd"):
        waves[f"v(xrx.xback.{net})"] = square(time, lane.WORD / 4, 130e-12)
    for index in range(4):
        waves[f"v(xrx.xback.d2_{index})"] = square(time, lane.WORD / 2, 130e-12)
    for net in lane.WORD_NETS:
        waves[f"v({net})"] = square(time, lane.WORD * 2, 630e-12)
    margins = lane.capture_margins(waves, VDD, 1e-9, 3e-9)

    # 2 GHz level: events every 125 ps, 30 ps after an edge, so 30 ps of hold
    assert margins["capture_2g_ps"] == pytest.approx(30.0, abs=1.5)
    assert margins["capture_1g_ps"] == pytest.approx(30.0, abs=1.5)

    # words change at falling edges, 30 ps late, so 470 ps before the next rise
    assert margins["capture_word_ps"] == pytest.approx(470.0, abs=1.5)


def test_codes_bits_lsb_first_and_range():
    codes = lane.Codes(1, 2, 3, 4, 101)
    assert codes.bits("s") == [1, 0, 1, 0, 0, 1, 1]
    assert codes.bits("tdf") == [0, 1, 0, 0, 0, 0]
    assert lane.Codes(0, 0, 0, 0, 127).bits("s") == [1] * 7
    with pytest.raises(ValueError):
        lane.Codes(64, 0, 0, 0, 0).bits("tdr")
    with pytest.raises(ValueError):
        lane.Codes(0, 0, 0, 0, 128).bits("s")


def test_data_sources_carry_word_bits():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0] + [0, 1, 0, 0, 0, 0, 0, 0] + [0] * 8)
    lines = lane.data_sources(bits, 3, VDD)
    sources = [line for line in lines if line.startswith("vd")]
    assert len(sources) == 8

    # line 0 starts high and falls once; line 1 rises once and falls once
    assert sources[0].split("pwl(")[1].split()[1] == f"{VDD:.4f}"
    assert len(sources[0].split("pwl(")[1].split()) == 2 + 4
    assert len(sources[1].split("pwl(")[1].split()) == 2 + 8


def test_strobe_edge_delays_known_delay():
    codes = [0, 1]
    time = np.arange(0, strobe.measured_edges(1)[1] + 2 * strobe.PERIOD, 0.5e-12)
    source = square(time, strobe.PERIOD, strobe.FIRST_EDGE)
    target = square(time, strobe.PERIOD, strobe.FIRST_EDGE + 40e-12)
    rise, fall = strobe.edge_delays(codes, time, source, target, VDD / 2)
    assert rise == pytest.approx([40e-12, 40e-12], abs=1e-12)
    assert fall == pytest.approx([40e-12, 40e-12], abs=1e-12)


def test_strobe_edge_delays_lost_edge_fails():
    codes = [0, 1]
    time = np.arange(0, strobe.measured_edges(1)[1] + 2 * strobe.PERIOD, 0.5e-12)
    source = square(time, strobe.PERIOD, strobe.FIRST_EDGE)
    with pytest.raises(spice.SimulationError):
        strobe.edge_delays(codes, time, source, np.zeros_like(time), VDD / 2)


def test_strobe_offset_centred_late_and_on_crossings():
    ui = lane.UI
    edges = 1e-9 + 2 * ui * np.arange(10)
    grid = 1e-9 + ui * np.arange(20)

    # crossings half a UI before each strobe: centred
    assert lane.strobe_offset(grid - ui / 2, edges, ui) == pytest.approx(0.0, abs=1e-13)

    # crossings 40 ps before the strobe put the centre 22.5 ps after it: early
    assert lane.strobe_offset(grid - 40e-12, edges, ui) == pytest.approx(-22.5e-12, abs=1e-13)

    # crossings 40 ps after the strobe put the centre 22.5 ps before it: late
    assert lane.strobe_offset(grid + 40e-12, edges, ui) == pytest.approx(22.5e-12, abs=1e-13)

    # crossings on the strobe: half a UI off, whichever sign
    assert abs(lane.strobe_offset(grid, edges, ui)) == pytest.approx(ui / 2, abs=1e-13)


def test_strobe_offset_rejects_scattered_or_missing_crossings():
    ui = lane.UI
    edges = 1e-9 + 2 * ui * np.arange(10)
    scattered = 1e-9 + ui * np.arange(20) + np.tile([0.0, ui / 2], 10)
    with pytest.raises(ValueError):
        lane.strobe_offset(scattered, edges, ui)
    with pytest.raises(ValueError):
        lane.strobe_offset(np.array([1e-9, 2e-9]), edges, ui)


def clock_pair(time, delay, lost=(), runt_at=None):
    """4 GHz input clock and its copy after delay, with chosen pulses lost and a runt added."""
    period = strobe.PERIOD
    source = square(time, period, strobe.FIRST_EDGE)
    target = square(time, period, strobe.FIRST_EDGE + delay)
    target[time < strobe.FIRST_EDGE + delay - 1e-12] = 0.0
    for index in lost:
        rise = strobe.FIRST_EDGE + delay + index * period
        target[(time >= rise - 1e-12) & (time < rise + period / 2 + 1e-12)] = 0.0
    if runt_at is not None:
        target[(time >= runt_at) & (time < runt_at + 20e-12)] = VDD
    return source, target


def test_lost_edges_counts_lost_and_extra():
    time = np.arange(0, 5e-9, 0.5e-12)
    source, target = clock_pair(time, 300e-12)
    print("  clean line, 300 ps delay")
    assert strobe.lost_edges(time, source, target, VDD / 2, 300e-12, 0.0, 4.5e-9) == 0

    # two pulses swallowed in the line
    source, target = clock_pair(time, 300e-12, lost=(5, 9))
    print("  two pulses lost")
    assert strobe.lost_edges(time, source, target, VDD / 2, 300e-12, 0.0, 4.5e-9) == 2

    # a runt in a low phase adds an edge
    source, target = clock_pair(time, 300e-12, runt_at=strobe.FIRST_EDGE + 300e-12 + 10.6 * strobe.PERIOD)
    print("  one runt added")
    assert strobe.lost_edges(time, source, target, VDD / 2, 300e-12, 0.0, 4.5e-9) == -1

    # a power-up runt before the clock starts counts only when begin is before it
    print("  runt before begin")
    source, target = clock_pair(time, 300e-12, runt_at=40e-12)
    assert strobe.lost_edges(time, source, target, VDD / 2, 300e-12, 0.0, 4.5e-9) == -1
    assert strobe.lost_edges(time, source, target, VDD / 2, 300e-12, 80e-12, 4.5e-9) == 0


def test_lost_edges_needs_input_edges():
    time = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(spice.SimulationError):
        strobe.lost_edges(time, np.zeros_like(time), np.zeros_like(time), VDD / 2, 0.0, 0.0, 1.5e-9)


def divided(time, clock, phase_jump_at=None):
    """Divide-by-two of clock's rising edges, 20 ps late, optionally toggling once more at a time."""
    edges = lane.measure.crossings(time, clock, VDD / 2, 1) + 20e-12
    if phase_jump_at is not None:
        edges = np.sort(np.append(edges, phase_jump_at))
    state = np.zeros_like(time)
    for edge in edges:
        state[time >= edge] = 1 - state[time >= edge]
    return state * VDD


def test_divider_slips_steady_and_one_slip():
    time = np.arange(0, 6e-9, 0.5e-12)
    clock = square(time, strobe.PERIOD, 100e-12)
    print("  steady divider")
    assert strobe.divider_slips(time, clock, divided(time, clock), VDD / 2, 0.5e-9) == 0

    # one extra toggle moves the launching edge from odd to even once
    print("  one extra toggle")
    assert strobe.divider_slips(time, clock, divided(time, clock, 3.01e-9), VDD / 2, 0.5e-9) == 1


def test_divider_slips_needs_divided_edges():
    time = np.arange(0, 2e-9, 0.5e-12)
    clock = square(time, strobe.PERIOD, 100e-12)
    with pytest.raises(spice.SimulationError):
        strobe.divider_slips(time, clock, np.zeros_like(time), VDD / 2, 0.5e-9)


def test_pulse_widths_finds_short_pulse():
    time = np.arange(0, 3e-9, 0.5e-12)
    clock = square(time, strobe.PERIOD, 100e-12)
    clock[(time > 1.135e-9) & (time < 1.23e-9)] = 0.0
    widths = strobe.pulse_widths(time, clock, VDD / 2, 0.2e-9)
    print(f"  shortest pulse {widths.min() * 1e12:.1f} ps")
    assert widths.min() == pytest.approx(35e-12, abs=2e-12)
    assert np.median(widths) == pytest.approx(125e-12, abs=2e-12)
    with pytest.raises(spice.SimulationError):
        strobe.pulse_widths(time, np.zeros_like(time), VDD / 2, 0.2e-9)
