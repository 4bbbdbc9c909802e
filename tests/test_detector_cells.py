# Detector cell generator

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "detector_cells.py"

spec = importlib.util.spec_from_file_location("detector_cells", SCRIPT)
cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells)


def find(parents, point):
    while parents.setdefault(point, point) != point:
        point = parents[point]
    return point


def wired(sheet):
    """Groups of points joined by the sheet's wires, end to end."""
    parents = {}
    for line in sheet.body:
        if line.startswith("N "):
            x1, y1, x2, y2 = map(int, line.split()[1:5])
            parents[find(parents, (x1, y1))] = find(parents, (x2, y2))
    return lambda point: find(parents, point)


def reached(elements, prefix, code, root):
    """Nets joined to root through the pass devices named prefix that conduct at code."""
    conducting = []
    for element in elements:
        if not element.name.startswith(f"M{prefix}"):
            continue
        gate = element.nets["g"]
        bit = int(gate[-1])
        high = bool(code >> bit & 1) if gate.startswith("thr") else not code >> bit & 1
        if high == (element.kind == "n"):
            conducting.append((element.nets["d"], element.nets["s"]))
    nets = {root}
    for _ in range(len(conducting)):
        nets |= {net for pair in conducting if set(pair) & nets for net in pair}
    return nets


def test_committed_cells_match_the_generator(tmp_path):
    print("regenerate both detectors into a temporary folder")
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)], check=True)
    for name in ("det_rise", "det_fall"):
        print(f"compare {name}.sch with circuits/")
        generated = (tmp_path / f"{name}.sch").read_bytes()
        assert cells.GENERATED.encode() in generated
        assert generated == (ROOT / "circuits" / f"{name}.sch").read_bytes(), \
            f"circuits/{name}.sch differs from its generator: run make detector-cells"


def test_row_known_answer():
    print("three NMOS in a row share gate and drain buses")
    sheet = cells.Sheet("row")
    row = cells.parallel_row(sheet, "n", "M7", 3, 0, 400, 100, 2,
                             {"d": "x", "g": "in", "s": "vss", "b": "vss"}, "note")
    assert [element.name for element in sheet.elements] == ["M7a", "M7b", "M7c"]
    assert all(element.value == ("nmos_lvt", 2) for element in sheet.elements)
    assert (row.gate_y, row.drain_y) == (460, 300)
    group = wired(sheet)
    gates = {group(device["g"]) for device in row.pins}
    drains = {group(device["d"]) for device in row.pins}
    assert len(gates) == 1 and len(drains) == 1 and gates != drains
    assert group((180, 460)) in gates and group((220, 300)) in drains


def test_pmos_row_buses_face_the_other_way():
    print("a PMOS row has its gate bus above and its drain bus below")
    sheet = cells.Sheet("row")
    row = cells.parallel_row(sheet, "p", "M2", 2, 0, 200, 100, 1,
                             {"d": "x", "g": "pg", "s": "vdd", "b": "vdd"}, None)
    assert (row.gate_y, row.drain_y) == (120, 300)
    assert [device["d"] for device in row.pins] == [(20, 230), (120, 230)]


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_tree_known_answer(polarity):
    print(f"8:1 {polarity} tree: 14 devices, 3 on every path, leaf j at code j, inner nodes loaded")
    sheet = cells.Sheet("tree")
    leaves = [(f"leaf{index}", 200 * index) for index in range(8)]
    (root, _), _ = cells.tree(sheet, polarity, leaves, 0, (0, 1, 2), "top", "fine", "model", 1)
    assert root == "top"
    devices = [element for element in sheet.elements if element.kind == polarity]
    loads = [element.nets["p"] for element in sheet.elements if element.kind == "capa"]
    assert len(devices) == 14
    assert sorted(loads) == sorted(f"fine{level}_{pair}" for level, pairs in ((1, 4), (2, 2)) for pair in range(pairs))
    leaf_pin, parent_pin = ("d", "s") if polarity == "n" else ("s", "d")
    parent = {device.nets[leaf_pin]: device.nets[parent_pin] for device in devices}
    assert len(parent) == 14
    for net, _ in leaves:
        path = [net]
        while path[-1] != "top":
            path.append(parent[path[-1]])
        assert len(path) == 4
    for code in range(8):
        assert reached(sheet.elements, "fine", code, "top") & {net for net, _ in leaves} == {f"leaf{code}"}


def test_string_known_answer():
    print("string of 300 ohm units in 320 ohm coarse units, widening segments")
    mult = [1, 1, 1, 1.5, 2, 2, 3]
    nodes, resistors = cells.string_column("top", 300, 320, mult, 0)
    ohms = [value for value, _ in resistors]
    assert len(resistors) == 14 and len(nodes) == 15
    assert ohms[:8] == [300] * 7 + [460]
    assert sum(ohms[:8]) == 2560
    assert sum(ohms) == 29440
    assert [net for net, taps in nodes if taps != "fine"] == ["top"] + [f"ctap{tap}" for tap in range(1, 8)]
    assert [net for net, taps in nodes if taps != "coarse"] == ["top"] + [f"ftap{tap}" for tap in range(1, 8)]
    assert resistors[10][1] == "3840 ohm: 1.5 segments, range above code 31"


def test_string_fine_segment_inside():
    print("fine segment split out of the third segment")
    nodes, resistors = cells.string_column("bottom", 200, 200, [1] * 7, 2)
    assert [net for net, _ in nodes[:4]] == ["bottom", "ctap1", "ctap2", "ftap1"]
    assert sum(value for value, _ in resistors) == 7 * 1600


@pytest.mark.parametrize("unit, mult", [(400, [1] * 7), (300, [2] + [1] * 6)])
def test_string_bad_sizing_fails(unit, mult):
    print(f"fine unit {unit} ohm against 320 ohm coarse units, mult {mult}")
    with pytest.raises(ValueError):
        cells.string_column("top", unit, 320, mult, 0)


@pytest.mark.parametrize("build", ["rise_cell", "fall_cell"])
def test_cell_matches_its_sizing(build):
    print(f"{build}: taps against code, string total and split counts from the JSON")
    sizing = cells.load_sizing()
    cell = build.split("_")[0]
    sheet = getattr(cells, build)(sizing)
    elements = sheet.elements
    end = "top" if cell == "rise" else "bottom"
    fine_taps = [end] + [f"ftap{tap}" for tap in range(1, 8)]
    coarse_taps = [end] + [f"ctap{tap}" for tap in range(1, 8)]
    load_gate = "pg" if cell == "rise" else "ng"
    for code in range(64):
        assert reached(elements, "fine", code, "dg") & set(fine_taps) == {fine_taps[7 - code % 8]}
        assert reached(elements, "coarse", code, load_gate) & set(coarse_taps) == {coarse_taps[code // 8]}

    total = sum(int(element.value.split("*")[0].lstrip("\\{")) for element in elements if element.name.startswith("Rs"))
    coarse_unit = sizing[f"{cell}_coarse_unit"]
    assert total == sum(round(8 * coarse_unit * mult) for mult in sizing[f"{cell}_coarse_mult"])

    def count(base):
        return sum(1 for element in elements if element.name[:-1] == base)
    assert count("M1") == sizing[f"k_{cell}"]
    assert count("M2") == sizing[f"{cell}_load_count"]
    assert {element.value[1] for element in elements if element.name[:-1] == "M2"} == {sizing[f"{cell}_load_fins"]}


def test_sizing_with_a_missing_or_stray_key_fails(tmp_path):
    print("sizing without rise_ru, and with a stray key")
    sizing = json.loads(cells.SIZING.read_text())
    del sizing["rise_ru"]
    path = tmp_path / "missing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match="rise_ru"):
        cells.load_sizing(path)
    sizing = json.loads(cells.SIZING.read_text())
    sizing["out"] = "elsewhere"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match="out"):
        cells.load_sizing(path)
