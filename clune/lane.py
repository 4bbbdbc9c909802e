"""CLUNE lane deck and bit recovery."""

from dataclasses import dataclass

import numpy as np

from clune import blocks, detector, measure, prbs, spice, strobe

UI = 125e-12
WORD = 8 * UI
CLOCK_PERIOD = 2 * UI

# bench timing
CLOCK_START = 100e-12
TX_RESET_RELEASE = 412.5e-12
RX_RESET_RELEASE = 2.0e-9
CLEAR_RELEASE = 3.0e-9
SOURCE_EDGE = 15e-12
DATA_AFTER_WORD_CLOCK = 150e-12
PLATE_DELAY_GUESS = 45e-12
TIME_STEP = 2e-12

AGGRESSORS = {"a": (9, 0x1A5), "b": (15, 0x3C1F), "c": (9, 0x0F3)}
DRIVES = ("prbs", "complement")
COMPLEMENT_PLATES = ("a", "b")
CODE_PORTS = ("tdr", "tdf", "tcr", "tcf", "s")
CODE_BITS = {"tdr": 6, "tdf": 6, "tcr": 6, "tcf": 6, "s": strobe.BITS}
WORD_NETS = [f"w{i}" for i in range(8)]
SUPPLIES = {"vtx": "vdd_tx", "vrx": "vdd_rx"}
GROUPS = {
    "tree": "vtx", "plate": "vtx",
    "det": "vrx", "count": "vrx", "latch": "vrx", "strobe": "vrx", "demux": "vrx",
}
GROUP_TOLERANCE = 0.01
PROBES = [
    "pad_data", "rx_data", "rx_clk", "clk1g_tx", "clk1g_rx",
    "xrx.data_nrz", "xrx.data_nrzb", "xrx.clk_nrz", "xrx.xback.strobe", "xrx.xback.strobe_b",
    "xrx.xback.even", "xrx.xback.odd", "xrx.xback.clk2g",
    "xrx.xback.d2_0", "xrx.xback.d2_1", "xrx.xback.d2_2", "xrx.xback.d2_3",
] + WORD_NETS


@dataclass
class Codes:
    data_rise: int
    data_fall: int
    clock_rise: int
    clock_fall: int
    strobe: int

    def bits(self, prefix):
        value = {
            "tdr": self.data_rise, "tdf": self.data_fall,
            "tcr": self.clock_rise, "tcf": self.clock_fall, "s": self.strobe,
        }[prefix]
        width = CODE_BITS[prefix]
        if not 0 <= value < 2**width:
            raise ValueError(f"code {prefix} = {value} is outside 0..{2**width - 1}")
        return [(value >> bit) & 1 for bit in range(width)]


def word_clock_rises(count):
    """Nominal rising edges of the TX 1 GHz word clock.

    The dividers leave reset low, so the first buffered 4 GHz rising edge after
    the reset release toggles the 2 GHz clock high, and that edge toggles the
    1 GHz clock high too.
    """
    first_clock_rise = CLOCK_START
    while first_clock_rise < TX_RESET_RELEASE:
        first_clock_rise += CLOCK_PERIOD
    return first_clock_rise + WORD * np.arange(count)


def data_sources(bits, words, vdd):
    """PWL lines for the eight TX word bits, changing just after each word clock rise."""
    lines = []
    changes = word_clock_rises(words) + DATA_AFTER_WORD_CLOCK
    for lane in range(8):
        level = [bits[8 * word + lane] for word in range(words)]
        pairs = [(0.0, level[0])]
        for word in range(1, words):
            if level[word] != level[word - 1]:
                start = changes[word - 1] + WORD - SOURCE_EDGE / 2
                pairs += [(start, level[word - 1]), (start + SOURCE_EDGE, level[word])]
        text = " ".join(f"{time:.4e} {value * vdd:.4f}" for time, value in pairs)
        lines.append(f"vd{lane} d{lane}_src 0 pwl({text})")
        lines.append(f"rd{lane} d{lane}_src d{lane} 200")
    return lines


def serial_start():
    """Time of the first serial bit at the TX plates, give or take the path delay."""
    return word_clock_rises(2)[1]


def aggressor_sources(count, vdd, drive="prbs"):
    """Plate drivers A, B and C on the bench supply, each with its own PRBS on the lane's grid.

    With drive "complement", plates A and B carry the complement of the TX
    serial data instead. Their drivers take the inverse of the TX data plate
    driver's input, so every aggressor edge leaves with a data edge at any
    corner, skewed only by the plate driver's rise against its fall.
    """
    if drive not in DRIVES:
        raise ValueError(f"aggressor drive must be one of {DRIVES}, not {drive!r}")
    lines = []
    start = serial_start() - PLATE_DELAY_GUESS
    for name, (order, seed) in AGGRESSORS.items():
        if drive == "complement" and name in COMPLEMENT_PLATES:
            lines.append(f"bagg_{name} agg_{name} 0 v={{vdd}}-v(xtx.sdata)")
        else:
            bits = prbs.prbs(order, count, seed)
            text = prbs.pwl_text(prbs.pwl(bits, UI, SOURCE_EDGE, 0.0, vdd, delay=start))
            lines.append(f"vagg_{name} agg_{name}_src 0 {text}")
            lines.append(f"ragg_{name} agg_{name}_src agg_{name} 200")
        lines.append(f"xdrv_{name} agg_{name} pad_{name} vdd_bench 0 plate_driver")
    return lines


def front_end_ic(codes, folder):
    """Initial node voltages of both RX front ends, from their operating point at rest.

    The whole lane has no operating point that ngspice finds in reasonable time,
    so it starts from power-up with uic. The bias lines and the falling
    detector's coupling node settle over nanoseconds, so their rest voltages
    come from a small operating-point run of each front end with its codes.
    Each front end is solved on its own, because at ss and -20 C a deck with
    both stalls at a plate driver.
    """
    fronts = {
        "data": detector.fixture("data", True, codes.data_rise, codes.data_fall),
        "clk": detector.fixture("clk", True, codes.clock_rise, codes.clock_fall),
    }
    nodesets = blocks.operating_points(fronts, "front_end", folder)
    lines = []
    for line in nodesets.splitlines():
        node, value = line[len(".nodeset v("):].split(")=")
        if node in ("rx_data", "rx_clk"):
            lines.append(f".ic v({node})={value}")
        elif node.startswith(("xbias_", "xrise_", "xfall_", "ibias_", "set_", "reset_")):
            lines.append(f".ic v(xrx.{node})={value}")
    if len(lines) < 10:
        raise spice.SimulationError("the front-end operating point gave too few nodes")
    return lines


def probes(drive="prbs"):
    """Probed nets; the complement drive adds its plates and the data detectors' outputs."""
    if drive == "complement":
        return PROBES + [f"pad_{name}" for name in COMPLEMENT_PLATES] + ["xrx.set_data", "xrx.reset_data"]
    return list(PROBES)


def deck(codes, bits, stop, title, initial, drive="prbs"):
    words = len(bits) // 8
    vdd = spice.corner_params()["vdd"]
    code_lines = []
    for prefix in CODE_PORTS:
        for bit, value in enumerate(codes.bits(prefix)):
            code_lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {{{value}*vdd}}")
    code_nodes = " ".join(f"{prefix}{bit}" for prefix in CODE_PORTS for bit in range(CODE_BITS[prefix]))
    word_nodes = " ".join(WORD_NETS)
    probe_text = " ".join(f"v({net})" for net in probes(drive))
    text = [
        title,
        spice.preamble(),
        ".include netlist/tx_lane.spice",
        ".include netlist/rx_lane.spice",
        ".include benches/channel.spice",
        "",
        "* supplies: the IP's two, and the bench's for aggressors",
        "vtx vdd_tx 0 {vdd}",
        "vrx vdd_rx 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* block groups",
        "* Each group draws through a 0 V source from its side's supply. The source runs from the group",
        "* to the supply, so its current has the supplies' sign and the groups must add up to them.",
        *[f"vgroup_{group} vdd_{group} {SUPPLIES[supply]} 0" for group, supply in GROUPS.items()],
        "",
        "* forwarded 4 GHz reference",
        f"vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_START - SOURCE_EDGE / 2:.4e} {SOURCE_EDGE:.4e} "
        f"{SOURCE_EDGE:.4e} {UI - SOURCE_EDGE:.4e} {CLOCK_PERIOD:.4e})",
        "rclk clk_src clk4g 100",
        "",
        "* resets",
        f"vrst_tx rst_tx 0 pwl(0 {{vdd}} {TX_RESET_RELEASE:.4e} {{vdd}} {TX_RESET_RELEASE + SOURCE_EDGE:.4e} 0)",
        f"vrst_rx rst_rx 0 pwl(0 {{vdd}} {RX_RESET_RELEASE:.4e} {{vdd}} {RX_RESET_RELEASE + SOURCE_EDGE:.4e} 0)",
        f"vclr clr 0 pwl(0 {{vdd}} {CLEAR_RELEASE:.4e} {{vdd}} {CLEAR_RELEASE + SOURCE_EDGE:.4e} 0)",
        "",
        "* TX word lines",
        *data_sources(bits, words, vdd),
        "",
        "xtx clk4g rst_tx " + " ".join(f"d{i}" for i in range(8)) + " pad_data pad_clk clk1g_tx vdd_tree vdd_plate 0 tx_lane",
        "",
        "* aggressor plates",
        *aggressor_sources(len(bits) + 8, vdd, drive),
        "",
        "xch pad_data pad_clk pad_a pad_b pad_c rx_data rx_clk rx_a rx_b rx_c channel",
        "",
        "* static codes from the RX registers",
        *code_lines,
        "",
        f"xrx rx_data rx_clk {code_nodes} rst_rx clr {word_nodes} clk1g_rx overlap_data overlap_clk "
        "tog_data_rise tog_data_fall tog_clk_rise tog_clk_fall vdd_det vdd_count vdd_latch vdd_strobe vdd_demux 0 rx_lane",
        *[f"c{net} {net} 0 {{0.5f*c_scale}}" for net in ("tog_data_rise", "tog_data_fall", "tog_clk_rise", "tog_clk_fall")],
        "",
        "* front ends at rest",
        *initial,
        "",
        f".tran {TIME_STEP:g} {stop:.4e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata lane.dat {probe_text} {' '.join(supply_currents())}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def rising(t, v, vdd):
    return measure.crossings(t, v, vdd / 2, direction=1)


def recover(waves, vdd, settle):
    """Words read at the RX word clock's rising edges after settle, as a bit stream."""
    t = waves["time"]
    reads = rising(t, waves["v(clk1g_rx)"], vdd)
    reads = reads[reads > settle]
    if len(reads) < 4:
        raise spice.SimulationError("the RX word clock gave fewer than 4 edges after settling")
    columns = [measure.sample(t, waves[f"v({net})"], reads, vdd / 2) for net in WORD_NETS]
    return np.stack(columns, axis=1).reshape(-1), reads


def data_crossings(waves, t0, t1):
    """Zero crossings of the sampler input (q - qb of the data NRZ latch) inside (t0, t1)."""
    differential = waves["v(xrx.data_nrz)"] - waves["v(xrx.data_nrzb)"]
    crossings = measure.crossings(waves["time"], differential, 0.0)
    return crossings[(crossings > t0) & (crossings < t1)]


def strobe_edges(waves, vdd, t0, t1):
    """Rising strobe edges of the even and odd samplers, a UI inside (t0, t1)."""
    edges = {}
    for family, net in (("even", "v(xrx.xback.strobe)"), ("odd", "v(xrx.xback.strobe_b)")):
        found = rising(waves["time"], waves[net], vdd)
        edges[family] = found[(found > t0 + UI) & (found < t1 - UI)]
    return edges


def eye(waves, vdd, t0, t1):
    """Eye width at the sampler input against each sampler's clock edges, in UI."""
    crossings = data_crossings(waves, t0, t1)
    widths = {family: measure.eye_width(crossings, edges, UI) / UI
              for family, edges in strobe_edges(waves, vdd, t0, t1).items()}
    return widths, crossings


def sampling_margins(waves, vdd, t0, t1):
    """Least time from each sampler's strobe edges to the nearest data crossing at the sampler input, in s."""
    crossings = data_crossings(waves, t0, t1)
    return {family: measure.nearest_gap(crossings, edges) for family, edges in strobe_edges(waves, vdd, t0, t1).items()}


def strobe_offsets(waves, vdd, t0, t1):
    """Each sampler's strobe against the eye centre, positive when late, in s."""
    crossings = data_crossings(waves, t0, t1)
    return {family: strobe_offset(crossings, edges, UI) for family, edges in strobe_edges(waves, vdd, t0, t1).items()}


def strobe_offset(crossings, edges, ui):
    """Strobe position against the eye centre, positive when the strobe is late.

    The data crossings' mean phase against the strobe edges, taken on the unit
    circle, places the eye centre half a UI after the crossings. The window
    minima cannot serve, because a strobe sitting on the crossings looks as
    centred as one in the middle of the eye.
    """
    crossings, edges = np.asarray(crossings, float), np.asarray(edges, float)
    if len(crossings) < 8 or len(edges) < 1:
        raise ValueError("too few data crossings or strobe edges to place the strobe")
    if np.any(np.isnan(crossings)) or np.any(np.isnan(edges)):
        raise ValueError("NaN in the crossings or strobe edges")
    vector = np.mean(np.exp(2j * np.pi * (crossings - edges[0]) / ui))
    if abs(vector) < 0.5:
        raise ValueError(f"the data crossings hold no common phase (spread {abs(vector):.2f})")
    phase = np.angle(vector) / (2 * np.pi) * ui
    return (-phase) % ui - ui / 2


def capture_margins(waves, vdd, t0, t1):
    """Setup and hold margins at each demux level, worst of each level, in ps."""
    t = waves["time"]

    def edges(net, both):
        level = vdd / 2
        found = measure.crossings(t, waves[net], level, direction=0 if both else 1)
        return found[(found > t0) & (found < t1)]

    def events(nets):
        found = np.concatenate([measure.crossings(t, waves[net], vdd / 2) for net in nets])
        return np.sort(found[(found > t0 - 2 * WORD) & (found < t1 + 2 * WORD)])

    levels = {
        "capture_2g_ps": (["v(xrx.xback.even)", "v(xrx.xback.odd)"], "v(xrx.xback.clk2g)", True),
        "capture_1g_ps": ([f"v(xrx.xback.d2_{i})" for i in range(4)], "v(clk1g_rx)", True),
        "capture_word_ps": ([f"v({net})" for net in WORD_NETS], "v(clk1g_rx)", False),
    }
    margins = {}
    for name, (data_nets, clock_net, both) in levels.items():
        margins[name] = measure.capture_margin(events(data_nets), edges(clock_net, both))[2] * 1e12
    return margins


def supply_currents():
    """Current vectors of the IP supplies and of every block group's source."""
    return [f"i({source})" for source in SUPPLIES] + [f"i(vgroup_{group})" for group in GROUPS]


def source_energy(waves, source, vdd, t0, t1):
    """Energy per bit drawn through one source over [t0, t1], in pJ."""
    key = f"i({source})"
    if key not in waves:
        raise ValueError(f"the waveforms hold no current of {source}")
    t = waves["time"]
    return measure.energy(t, -waves[key], np.full_like(t, vdd), t0, t1) / ((t1 - t0) / UI) * 1e12


def supply_energy(waves, vdd, t0, t1):
    """IP supply energy per bit over [t0, t1], in pJ; bench supplies are left out."""
    return sum(source_energy(waves, source, vdd, t0, t1) for source in SUPPLIES)


def group_energy(waves, vdd, t0, t1):
    """Energy per bit of each block group over [t0, t1], in pJ."""
    return {group: source_energy(waves, f"vgroup_{group}", vdd, t0, t1) for group in GROUPS}


def check_groups(groups, total, tolerance=GROUP_TOLERANCE):
    """Fail unless the block groups are exactly the known ones and add up to the IP supplies' energy."""
    if set(groups) != set(GROUPS):
        missing = sorted(set(GROUPS) - set(groups))
        extra = sorted(set(groups) - set(GROUPS))
        raise ValueError(f"block groups missing {missing} or unknown {extra}")
    if not np.isfinite(total) or total <= 0:
        raise ValueError(f"the IP supplies drew {total} pJ/bit")
    summed = sum(groups.values())
    if not np.isfinite(summed) or abs(summed - total) > tolerance * total:
        raise ValueError(f"the block groups add up to {summed:.4f} pJ/bit against {total:.4f} pJ/bit "
                         f"from the IP supplies, more than {tolerance:.0%} apart, so a group source "
                         "is missing, reversed or bypassed")
    return summed


def simulate(codes, bit_count, name, folder=None, drive="prbs"):
    """Run the whole lane for bit_count serial bits; return the waveforms and the bits sent."""
    bits = prbs.prbs(7, bit_count + 16, 1)
    stop = serial_start() + (bit_count + 8) * UI
    folder = folder or spice.run_dir() / name
    text = deck(codes, bits, stop, f"CLUNE lane {name}", front_end_ic(codes, folder), drive)
    spice.run(text, name, folder)
    waves = spice.read_wrdata(folder / "lane.dat", [f"v({net})" for net in probes(drive)] + supply_currents())
    return waves, bits, stop
