"""Write det_rise.sch and det_fall.sch with drawn wires, and the intended netlist of each."""

import json
import sys
from pathlib import Path

REPO = Path("/work/wt/trim3")
MM = r'format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"'
WIRE_CAP = r"\{0.15f*c_scale*wire_scale_det\}"

P = json.loads(Path(sys.argv[1]).read_text()) if len(sys.argv) > 1 else {}


def par(name, default):
    return P.get(name, default)


class Sheet:
    def __init__(self, title):
        self.lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.lines.append(f"T {{{title}}} -600 -320 0 0 0.4 0.4 {{}}")
        self.intended = []  # (name, kind, {pin: net})
        self.ports = []
        self.count = 0

    def text(self, x, y, words, size=0.15):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if (x1, y1) != (x2, y2):
                self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, x, y, net, flip=0):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} sig_type=std_logic lab={net}}}")

    def port(self, kind, x, y, net, index):
        self.ports.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def mos(self, polarity, name, x, y, model, nfin, nets, note=None, flip=0):
        """Device at (x, y), unrotated, mirrored left to right when flip is 1; returns pin points. nets: d, g, s, b."""
        sym = "nmos4" if polarity == "n" else "pmos4"
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 {flip} {{name={name} model={model} nfin={nfin} {MM}}}")
        side = -1 if flip else 1
        if polarity == "n":
            pins = {"d": (x + 20 * side, y - 30), "g": (x - 20 * side, y), "s": (x + 20 * side, y + 30), "b": (x + 20 * side, y)}
        else:
            pins = {"d": (x + 20 * side, y + 30), "g": (x - 20 * side, y), "s": (x + 20 * side, y - 30), "b": (x + 20 * side, y)}
        self.intended.append((name, "mos", {pin: nets[pin] for pin in "dgsb"}, model, nfin))
        if note:
            self.text(x + 30, y + 36, note)
        return pins

    def res(self, name, x, y, value, nets, note=None):
        self.lines.append(f'C {{res.sym}} {x} {y} 0 0 {{name={name} m=1 value="{value}"}}')
        self.intended.append((name, "res", {"p": nets[0], "m": nets[1]}, value, None))
        if note:
            self.text(x + 15, y - 10, note)
        return {"p": (x, y - 30), "m": (x, y + 30)}

    def cap(self, name, x, y, value, nets, note=None):
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value="{value}"}}')
        self.intended.append((name, "cap", {"p": nets[0], "m": nets[1]}, value, None))
        if note:
            self.text(x + 15, y - 10, note)
        return {"p": (x, y - 30), "m": (x, y + 30)}

    def wire_load(self, net, x, y, ground="vss"):
        """0.15 fF on net with its top pin at (x, y)."""
        pins = self.cap(f"Cw_{net}", x, y + 30, WIRE_CAP, (net, ground))
        self.label(*pins["m"], ground)
        self.label(x, y, net)
        return pins

    def write(self, path):
        order = ["in", "thr0", "thr1", "thr2", "thr3", "thr4", "thr5", "ibias", "out", "vdd", "vss"]
        ports = sorted(self.ports, key=lambda line: order.index(line.split("lab=")[1].rstrip("}")))
        Path(path).write_text("\n".join(self.lines[:7] + ports + self.lines[7:]) + "\n")


def parallel(sheet, polarity, base, count, x0, y, pitch, model, nfin, nets, note, gate_bus_dy, rail, join_d=None):
    """count parallel devices in a row, gates on one drawn bus, drains on another; sources and bodies on rail labels."""
    pins = []
    for index in range(count):
        name = f"{base}{chr(ord('a') + index)}"
        p = sheet.mos(polarity, name, x0 + index * pitch, y, model, nfin, nets, note if index == 0 else None)
        sheet.label(*p["s"], rail)
        sheet.label(*p["b"], rail)
        pins.append(p)

    # gate bus
    gy = y + gate_bus_dy
    for p in pins:
        sheet.wire(p["g"], (p["g"][0], gy))
    sheet.wire(*[(p["g"][0], gy) for p in pins])

    # drain bus
    dy = y + (-60 if polarity == "n" else 60) if join_d is None else join_d
    for p in pins:
        sheet.wire(p["d"], (p["d"][0], dy))
    sheet.wire(*[(p["d"][0], dy) for p in pins])
    return pins, gy, dy


def tree(sheet, polarity, leaves, x0, bits, out_net, prefix, direction=1):
    """8:1 tree of single-fin pass devices; leaves are (net, y) on x = x0, leaf j selected by code j of bits."""
    model = par("tree_n", "nmos_slvt") if polarity == "n" else par("tree_p", "pmos_slvt")
    rail = "vss" if polarity == "n" else "vdd"
    flip = 0 if direction > 0 else 1
    nodes = list(leaves)
    x_in = x0
    for level, bit in enumerate(bits):
        xs = x_in + direction * 140
        parents = []
        for pair in range(len(nodes) // 2):
            children = nodes[2 * pair: 2 * pair + 2]
            parent = out_net if level == len(bits) - 1 else f"{prefix}{level + 1}_{pair}"
            sources = []
            for side, (net, ny) in enumerate(children):
                # side 0 passes when the bit is low, side 1 when it is high
                if polarity == "n":
                    gate = f"t{bit}" if side == 0 else f"thr{bit}"
                else:
                    gate = f"thr{bit}" if side == 0 else f"t{bit}"
                name = f"M{prefix}{level}_{2 * pair + side}"
                if polarity == "n":
                    p = sheet.mos("n", name, xs, ny + 30, model, par("tree_fins", 1), {"d": net, "g": gate, "s": parent, "b": rail}, flip=flip)
                    sheet.wire((x_in, ny), p["d"])
                    src = p["s"]
                else:
                    p = sheet.mos("p", name, xs, ny + 30, model, par("tree_fins", 1), {"d": parent, "g": gate, "s": net, "b": rail}, flip=flip)
                    sheet.wire((x_in, ny), p["s"])
                    src = p["d"]
                if pair == 0 and side == 0:
                    sheet.text(xs - 20, ny - 40, f"bit {bit}, {par('tree_fins', 1)} fins: halves the gate settling time" if par("tree_fins", 1) > 1 else f"bit {bit}, 1 fin: gate load only")
                sheet.label(*p["g"], gate, flip=flip)
                sheet.label(*p["b"], rail, flip=1 - flip)
                sources.append(src)
            bus_x = xs + direction * 60
            mid = (sources[0][1] + sources[1][1]) // 2
            sheet.wire(sources[0], (bus_x, sources[0][1]), (bus_x, mid), (bus_x, sources[1][1]), sources[1])
            parents.append((parent, mid))
            if level < len(bits) - 1:
                sheet.wire((bus_x, mid), (bus_x + direction * 40, mid))
                sheet.wire_load(parent, bus_x + direction * 40, mid, ground="vss")
                sheet.wire((bus_x + direction * 40, mid), (bus_x + direction * 80, mid))
        nodes = parents
        x_in = xs + direction * (60 + (80 if level < len(bits) - 1 else 0))
    return nodes[0], x_in


def inverters(sheet, x0, y0):
    """Complements of the six code bits."""
    for bit in range(6):
        x = x0 + bit * 160
        n = sheet.mos("n", f"Mi{bit}n", x, y0 + 80, "nmos_lvt", 1,
                      {"d": f"t{bit}", "g": f"thr{bit}", "s": "vss", "b": "vss"},
                      "1/1 fins: static code" if bit == 0 else None)
        p = sheet.mos("p", f"Mi{bit}p", x, y0, "pmos_lvt", 1,
                      {"d": f"t{bit}", "g": f"thr{bit}", "s": "vdd", "b": "vdd"})
        sheet.label(*n["s"], "vss")
        sheet.label(*n["b"], "vss")
        sheet.label(*p["s"], "vdd")
        sheet.label(*p["b"], "vdd")
        sheet.wire(p["g"], (x - 40, y0), (x - 40, y0 + 40), (x - 40, y0 + 80), n["g"])
        sheet.wire((x - 40, y0 + 40), (x - 60, y0 + 40))
        sheet.label(x - 60, y0 + 40, f"thr{bit}", flip=1)
        sheet.wire(p["d"], (x + 20, y0 + 40), n["d"])
        sheet.wire((x + 20, y0 + 40), (x + 60, y0 + 40))
        sheet.label(x + 60, y0 + 40, f"t{bit}")
        sheet.wire((x + 60, y0 + 40), (x + 60, y0 + 70))
        sheet.wire_load(f"t{bit}", x + 60, y0 + 70)


FINE_SEGMENT = P.get("fine_segment", 2)
PITCH = P.get("pitch", 140)


def fine_last(ru, cu, side):
    """The fine string's last resistor, which closes the first coarse segment at 8 coarse units."""
    if ru == cu:
        return {}
    value = round(8 * cu - 7 * ru)
    return {"fine_last": (f"\\{{{value}*r_scale\\}}", f"{value} ohm: closes the first coarse segment at {8 * cu} ohm")}


def coarse_notes(ru, mult):
    """Size notes on the first coarse segment and wherever the segment grows."""
    notes = {1: f"{round(8 * ru * mult[1])} ohm: eight codes"}
    for index in range(2, len(mult)):
        if mult[index] != mult[index - 1]:
            notes[index] = f"{round(8 * ru * mult[index])} ohm: wider steps above code {8 * index}, past the trim window"
    return notes


def string(sheet, x, y0, pitch, top_net, r_unit, r_coarse, notes):
    """Coarse taps every 8 units from top_net, one coarse segment made of 8 fine units; returns (coarse, fine, nodes).

    Column nodes: ctap0 (top_net) .. ctap7 are the coarse taps at 0, 8, .., 56 units; the fine taps at
    8m .. 8m+7 units, m = FINE_SEGMENT, are ctap_m and ftap1 .. ftap7. Every node has its own row.
    """
    m = FINE_SEGMENT
    nodes = []
    for c in range(8):
        net = f"ctap{c}" if c else top_net
        if c == m:
            nodes.append((net, "both"))
            nodes += [(f"ftap{f}", "fine") for f in range(1, 8)]
        else:
            nodes.append((net, "coarse"))
    coarse, fine = [], []
    for row, (net, kind) in enumerate(nodes):
        y = y0 + pitch * row
        if kind in ("coarse", "both"):
            coarse.append((net, y))
        if kind in ("fine", "both"):
            fine.append((net, y))
        if row == len(nodes) - 1:
            break
        if kind in ("fine", "both") and nodes[row + 1][1] == "coarse" and "fine_last" in notes:
            value, note = notes["fine_last"]
        elif kind in ("fine", "both"):
            value, note = r_unit, notes["unit"] if kind == "both" else None
        else:
            coarse_index = sum(1 for _, other in nodes[:row + 1] if other in ("coarse", "both")) - 1
            value = r_coarse[coarse_index] if isinstance(r_coarse, list) else r_coarse
            note = notes["coarse"].get(coarse_index) if isinstance(notes["coarse"], dict) else None
        r = sheet.res(f"Rs{row + 1}", x, y + pitch // 2, value, (net, nodes[row + 1][0]), note)
        sheet.wire((x, y), r["p"])
        sheet.wire(r["m"], (x, y + pitch))
    return coarse, fine, nodes


def draw_column(sheet, x, y0, pitch, nodes, fine_x, coarse_x):
    """Tap wires: coarse taps to the right, fine taps to the left, each tap with its wire load."""
    for row, (net, kind) in enumerate(nodes):
        y = y0 + pitch * row
        if kind in ("coarse", "both"):
            if row > 0:
                sheet.wire((x, y), (x + 40, y))
                sheet.wire_load(net, x + 40, y)
                sheet.wire((x + 40, y), (coarse_x, y))
            else:
                sheet.wire((x, y), (coarse_x, y))
        if kind in ("fine", "both"):
            if kind == "fine":
                sheet.wire((x, y), (x - 40, y))
                sheet.wire_load(net, x - 40, y)
                sheet.wire((x - 40, y), (fine_x, y))
            else:
                sheet.wire((x, y), (fine_x, y))


def rise_cell():
    k = par("k_rise", 4)
    s = Sheet("det rise")
    ports = [("ipin", "in"), ("ipin", "thr0"), ("ipin", "thr1"), ("ipin", "thr2"), ("ipin", "thr3"),
             ("ipin", "thr4"), ("ipin", "thr5"), ("ipin", "ibias"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        if net in ("in", "ibias", "out"):
            continue
        s.port(kind, -600, -200 + 40 * index, net, index + 1)

    fin_in = par("rise_in_fins", 2)
    fin_load = par("rise_load_fins", 2)
    fin_copy = par("rise_copy_fins", 2)
    fin_diode = par("rise_diode_fins", 2)

    # input and load, x between them
    s.text(-40, 60, f"k = {k} per device: 15/sqrt({k}) = {15 / k ** 0.5:.1f} mV each", 0.2)
    n_load = par("rise_load_count", k)
    load, _, _ = parallel(s, "p", "M2", n_load, 0, 200, PITCH, "pmos_lvt", fin_load,
                          {"d": "x", "g": "pg", "s": "vdd", "b": "vdd"},
                          par("rise_load_note", f"{fin_load} fins each"), -80, "vdd", join_d=300)
    inp, in_bus, _ = parallel(s, "n", "M1", k, 0, 400, PITCH, "nmos_lvt", fin_in,
                              {"d": "x", "g": "in", "s": "vss", "b": "vss"},
                              f"{fin_in} fins each: IA near 10 uA at rest", 60, "vss", join_d=300)
    s.port("ipin", -200, in_bus, "in", 1)
    s.wire((-200, in_bus), (inp[0]["g"][0], in_bus))
    x_node = max(load[-1]["d"][0], inp[-1]["d"][0]) + 80
    s.wire((load[-1]["d"][0], 300), (x_node, 300))
    s.wire_load("x", x_node, 300)
    # load gate from the tree; ideal hold capacitor to vdd
    s.wire((load[-1]["g"][0], 120), (x_node + 60, 120))

    # output inverters
    x_out = x_node + 160
    o0n = s.mos("n", "Mo0n", x_out, 400, "nmos_lvt", 1, {"d": "o0", "g": "x", "s": "vss", "b": "vss"}, "1/4 fins: trips high, early on a small drop of x")
    o0p = s.mos("p", "Mo0p", x_out, 200, "pmos_lvt", 4, {"d": "o0", "g": "x", "s": "vdd", "b": "vdd"})
    o1n = s.mos("n", "Mo1n", x_out + 200, 400, "nmos_lvt", 2, {"d": "o1", "g": "o0", "s": "vss", "b": "vss"}, "2/2 fins: restores the edge")
    o1p = s.mos("p", "Mo1p", x_out + 200, 200, "pmos_lvt", 2, {"d": "o1", "g": "o0", "s": "vdd", "b": "vdd"})
    o2n = s.mos("n", "Mo2n", x_out + 400, 400, "nmos_lvt", 2, {"d": "out", "g": "o1", "s": "vss", "b": "vss"}, "2/2 fins: drives the latch set input")
    o2p = s.mos("p", "Mo2p", x_out + 400, 200, "pmos_lvt", 2, {"d": "out", "g": "o1", "s": "vdd", "b": "vdd"})
    for dev in (o0n, o0p, o1n, o1p, o2n, o2p):
        rail = "vss" if dev in (o0n, o1n, o2n) else "vdd"
        s.label(*dev["s"], rail)
        s.label(*dev["b"], rail)
    s.wire((x_node, 300), (x_out - 40, 300))
    for x, n, p, net in ((x_out, o0n, o0p, "o0"), (x_out + 200, o1n, o1p, "o1"), (x_out + 400, o2n, o2p, "out")):
        s.wire(p["g"], (x - 40, 200), (x - 40, 300), (x - 40, 400), n["g"])
        s.wire(p["d"], (x + 20, 300), n["d"])
        s.wire((x + 20, 300), (x + 80, 300))
        if net != "out":
            s.wire((x + 80, 300), (x + 160, 300))
        s.wire_load(net, x + 80, 300)
    s.wire((x_out + 400 + 80, 300), (x_out + 400 + 200, 300))
    s.port("opin", x_out + 600, 300, "out", 9)

    # reference diode
    xr = 1000
    diode, dbus, _ = parallel(s, "p", "M4", k, xr, 700, PITCH, "pmos_lvt", fin_diode,
                              {"d": "top", "g": "dg", "s": "vdd", "b": "vdd"},
                              f"{fin_diode} fins each: carries IA, the reference for the load", -80, "vdd", join_d=800)

    # string column
    pitch = 200
    y0 = 1200
    xs = max(2400, diode[-1]["d"][0] + 400)
    s.wire((diode[-1]["d"][0], 800), (xs - 200, 800), (xs, 800), (xs, y0))
    s.wire_load("top", xs - 200, 800)
    ru = par("rise_ru", 420)
    mult = par("rise_coarse_mult", [1] * 7)
    cu = par("rise_coarse_unit", ru)
    coarse_values = [f"\\{{{round(8 * cu * m)}*r_scale\\}}" for m in mult]
    coarse, fine, nodes = string(s, xs, y0, pitch, "top", f"\\{{{ru}*r_scale\\}}", coarse_values,
                                 {"unit": f"{ru} ohm: {par('rise_step_note', 'about 4.2 mV a code at tt')}",
                                  "coarse": coarse_notes(cu, mult), **fine_last(ru, cu, "rise")})
    draw_column(s, xs, y0, pitch, nodes, xs - 140, xs + 140)

    # copy device at the foot of the string, so the string carries IA whatever the diode tap
    y_foot = y0 + pitch * (len(nodes) - 1)
    xc = xs - 400 - k * PITCH
    copy, cbus, _ = parallel(s, "n", "M3", k, xc, y_foot + 300, PITCH, "nmos_lvt", fin_copy,
                             {"d": "ctap7", "g": "ibias", "s": "vss", "b": "vss"},
                             f"{fin_copy} fins each: copies IA from the bias line into the string", 60, "vss", join_d=y_foot + 200)
    s.port("ipin", xc - 200, cbus, "ibias", 8)
    s.wire((xc - 200, cbus), (copy[0]["g"][0], cbus))
    s.wire((copy[-1]["d"][0], y_foot + 200), (xs, y_foot + 200), (xs, y_foot))
    s.text(xs + 160, y0 - 60, "load gate: coarse tap c = code / 8", 0.2)
    s.text(xs - 700, y0 + pitch * 2 - 60, "diode gate: fine tap 7 - code mod 8", 0.2)

    # diode gate from the fine tree
    dg, x_fine = tree(s, "n", list(reversed(fine)), xs - 140, (0, 1, 2), "dg", "fine", direction=-1)
    s.wire((x_fine, dg[1]), (x_fine - 60, dg[1]))
    s.wire_load("dg", x_fine - 60, dg[1])
    s.wire((x_fine - 60, dg[1]), (x_fine - 160, dg[1]), (x_fine - 160, dbus), (diode[-1]["g"][0], dbus))

    # load gate from the coarse tree
    out, x_end = tree(s, "n", coarse, xs + 140, (3, 4, 5), "pg", "coarse")
    root_y = out[1]
    hold = par("rise_hold", "4f")
    s.wire((x_end, root_y), (x_end + 100, root_y))
    c = s.cap("Chold", x_end + 100, root_y - 30, f"\\{{{hold}*c_scale\\}}", ("vdd", "pg"), f"{hold}: holds pg against the kick from x")
    s.label(*c["p"], "vdd")
    s.wire((x_end + 100, root_y), (x_end + 200, root_y))
    s.wire_load("pg", x_end + 200, root_y)
    s.wire((x_end + 200, root_y), (x_end + 300, root_y), (x_end + 300, 120), (700, 120))

    inverters(s, -600, 900)
    s.text(-620, 850, "code complements", 0.2)
    s.text(xs - 60, y0 - 120, "trim string and tap tree", 0.2)
    return s


def fall_cell():
    k = par("k_fall", 4)
    s = Sheet("det fall")
    ports = [("ipin", "in"), ("ipin", "thr0"), ("ipin", "thr1"), ("ipin", "thr2"), ("ipin", "thr3"),
             ("ipin", "thr4"), ("ipin", "thr5"), ("ipin", "ibias"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        if net in ("in", "ibias", "out"):
            continue
        s.port(kind, -600, -200 + 40 * index, net, index + 1)

    fin_in = par("fall_in_fins", 2)
    fin_load = par("fall_load_fins", 2)
    fin_copy = par("fall_copy_fins", 2)
    fin_ref = par("fall_ref_fins", 2)
    fin_feed = par("fall_feed_fins", 2)
    fin_diode = par("fall_diode_fins", 2)
    cc = par("fall_cc", "16f")

    s.text(-40, 60, f"k = {k} per device: 15/sqrt({k}) = {15 / k ** 0.5:.1f} mV each", 0.2)
    # coupling capacitor and gate bias
    c1 = s.cap("C1", -300, 230, f"\\{{{cc}*c_scale\\}}", ("in", "g"), f"{cc}: many times the g node capacitance, so g keeps nearly all of the RX step")
    s.port("ipin", -300, 140, "in", 1)
    s.wire((-300, 140), c1["p"])
    inp, in_bus, _ = parallel(s, "p", "M1", k, 0, 200, PITCH, "pmos_lvt", fin_in,
                              {"d": "y", "g": "g", "s": "vdd", "b": "vdd"},
                              f"{fin_in} fins each: IA near 10 uA at rest", 80, "vdd", join_d=300)
    # g bus at y=280 is below the gates; C1 bottom at 260
    s.wire(c1["m"], (-300, in_bus), (-150, in_bus), (inp[0]["g"][0], in_bus))
    s.wire_load("g", -150, in_bus)
    n_load = par("fall_load_count", k)
    load, load_bus, _ = parallel(s, "n", "M2", n_load, 0, 400, PITCH, "nmos_lvt", fin_load,
                                 {"d": "y", "g": "ng", "s": "vss", "b": "vss"},
                                 par("fall_load_note", f"{fin_load} fins each"), 80, "vss", join_d=300)
    y_node = max(load[-1]["d"][0], inp[-1]["d"][0]) + 80
    s.wire((load[-1]["d"][0], 300), (y_node, 300))
    s.wire_load("y", y_node, 300)

    # output inverters
    x_out = y_node + 160
    o0n = s.mos("n", "Mo0n", x_out, 400, "nmos_lvt", 4, {"d": "o0", "g": "y", "s": "vss", "b": "vss"}, "4/1 fins: trips low, early on a small rise of y")
    o0p = s.mos("p", "Mo0p", x_out, 200, "pmos_lvt", 1, {"d": "o0", "g": "y", "s": "vdd", "b": "vdd"})
    o1n = s.mos("n", "Mo1n", x_out + 200, 400, "nmos_lvt", 1, {"d": "out", "g": "o0", "s": "vss", "b": "vss"}, "1/4 fins: drives the latch reset input")
    o1p = s.mos("p", "Mo1p", x_out + 200, 200, "pmos_lvt", 4, {"d": "out", "g": "o0", "s": "vdd", "b": "vdd"})
    for dev in (o0n, o0p, o1n, o1p):
        rail = "vss" if dev in (o0n, o1n) else "vdd"
        s.label(*dev["s"], rail)
        s.label(*dev["b"], rail)
    s.wire((y_node, 300), (x_out - 40, 300))
    for x, n, p, net in ((x_out, o0n, o0p, "o0"), (x_out + 200, o1n, o1p, "out")):
        s.wire(p["g"], (x - 40, 200), (x - 40, 300), (x - 40, 400), n["g"])
        s.wire(p["d"], (x + 20, 300), n["d"])
        s.wire((x + 20, 300), (x + 80, 300))
        if net != "out":
            s.wire((x + 80, 300), (x + 160, 300))
        s.wire_load(net, x + 80, 300)
    s.wire((x_out + 200 + 80, 300), (x_out + 200 + 200, 300))
    s.port("opin", x_out + 400, 300, "out", 9)

    # input reference: bias copy into the PMOS diode, and the gate bias resistor
    xr = max(1600, x_out + 600)
    copy, cbus, _ = parallel(s, "n", "M3", par("fall_copy_count", k), xr, 900, PITCH, "nmos_lvt", fin_copy,
                             {"d": "pb", "g": "ibias", "s": "vss", "b": "vss"},
                             f"{fin_copy} fins each: copies IA from the bias line", 60, "vss", join_d=800)
    s.port("ipin", xr - 200, cbus, "ibias", 8)
    s.wire((xr - 200, cbus), (copy[0]["g"][0], cbus))
    ref, rbus, _ = parallel(s, "p", "M4", k, xr, 700, PITCH, "pmos_lvt", fin_ref,
                            {"d": "pb", "g": "pb", "s": "vdd", "b": "vdd"},
                            f"{fin_ref} fins each: diode, M1 runs at its density", -80, "vdd", join_d=800)
    s.wire((ref[-1]["g"][0], rbus), (ref[-1]["g"][0] + PITCH + 40, rbus), (ref[-1]["g"][0] + PITCH + 40, 800))
    s.wire((ref[-1]["d"][0], 800), (ref[-1]["g"][0] + PITCH + 40, 800))
    s.wire_load("pb", xr - 100, 800 - 0)
    s.wire((xr - 100, 800), (copy[0]["d"][0], 800))
    r1 = s.res("R1", xr - 300, 600, "\\{600k*r_scale\\}", ("g", "pb"), "600k: g time constant over 20 tau")
    s.wire(r1["m"], (xr - 300, 800), (xr - 100, 800))
    s.wire(r1["p"], (xr - 300, 500), (-300, 500), (-300, in_bus))

    # NMOS reference diode
    xf = max(2400, ref[-1]["d"][0] + 400)
    diode, dbus, _ = parallel(s, "n", "M6", k, xf, 900, PITCH, "nmos_lvt", fin_diode,
                              {"d": "bottom", "g": "dg", "s": "vss", "b": "vss"},
                              f"{fin_diode} fins each: carries IA, the reference for the load", 60, "vss", join_d=800)

    # string column, tap 0 at the bottom net, rising towards vdd
    pitch = 200
    y0 = 1200
    xs = max(3200, diode[-1]["d"][0] + 400)
    s.wire((diode[-1]["d"][0], 800), (xs - 200, 800), (xs, 800), (xs, y0))
    ru = par("fall_ru", 330)
    mult = par("fall_coarse_mult", [1] * 7)
    cu = par("fall_coarse_unit", ru)
    coarse_values = [f"\\{{{round(8 * cu * m)}*r_scale\\}}" for m in mult]
    coarse, fine, nodes = string(s, xs, y0, pitch, "bottom", f"\\{{{ru}*r_scale\\}}", coarse_values,
                                 {"unit": f"{ru} ohm: {par('fall_step_note', 'about 3.3 mV a code on ng at tt')}",
                                  "coarse": coarse_notes(cu, mult), **fine_last(ru, cu, "fall")})
    s.wire_load("bottom", xs - 200, 800)
    draw_column(s, xs, y0, pitch, nodes, xs - 140, xs + 140)

    # feed copy at the far end of the string, so the string carries IA whatever the diode tap
    y_foot = y0 + pitch * (len(nodes) - 1)
    xc = xs - 400 - k * PITCH
    feed, fbus, _ = parallel(s, "p", "M5", k, xc, y_foot + 300, PITCH, "pmos_lvt", fin_feed,
                             {"d": "ctap7", "g": "pb", "s": "vdd", "b": "vdd"},
                             f"{fin_feed} fins each: copies IA into the string and the NMOS diode", -80, "vdd",
                             join_d=y_foot + 400)
    s.label(copy_gate_x := feed[0]["g"][0] - 60, fbus, "pb", flip=1)
    s.wire((copy_gate_x, fbus), (feed[0]["g"][0], fbus))
    s.wire((feed[-1]["d"][0], y_foot + 400), (xs, y_foot + 400), (xs, y_foot))
    s.text(xs + 160, y0 - 60, "load gate: coarse tap c = code / 8", 0.2)
    s.text(xs - 700, y0 + pitch * 2 - 60, "diode gate: fine tap 7 - code mod 8", 0.2)

    # diode gate from the fine tree
    dg, x_fine = tree(s, "p", list(reversed(fine)), xs - 140, (0, 1, 2), "dg", "fine", direction=-1)
    s.wire((x_fine, dg[1]), (x_fine - 60, dg[1]))
    s.wire_load("dg", x_fine - 60, dg[1])
    s.wire((x_fine - 60, dg[1]), (x_fine - 160, dg[1]), (x_fine - 160, dbus), (diode[0]["g"][0], dbus))

    # load gate from the coarse tree
    out, x_end = tree(s, "p", coarse, xs + 140, (3, 4, 5), "ng", "coarse")
    root_y = out[1]
    hold = par("fall_hold", "4f")
    s.wire((x_end, root_y), (x_end + 100, root_y))
    c = s.cap("Chold", x_end + 100, root_y + 30, f"\\{{{hold}*c_scale\\}}", ("ng", "vss"), f"{hold}: holds ng against the kick from y")
    s.label(*c["m"], "vss")
    s.wire((x_end + 100, root_y), (x_end + 200, root_y))
    s.wire_load("ng", x_end + 200, root_y)
    s.wire((x_end + 200, root_y), (x_end + 300, root_y), (x_end + 300, load_bus), (load[-1]["g"][0], load_bus))

    inverters(s, -600, 900)
    s.text(-620, 850, "code complements", 0.2)
    s.text(xs - 60, y0 - 120, "trim string and tap tree", 0.2)
    return s


if __name__ == "__main__":
    out = Path(P.get("out", REPO / "circuits"))
    for name, build in (("det_rise", rise_cell), ("det_fall", fall_cell)):
        sheet = build()
        sheet.write(out / f"{name}.sch")
        Path(f"/work/scratch/t3/{name}.intended.json").write_text(json.dumps(sheet.intended))
        print(f"{name}: {sum(1 for item in sheet.intended if item[1] == 'mos')} devices, "
              f"{sum(1 for item in sheet.intended if item[1] != 'mos')} passives")
