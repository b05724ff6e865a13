import copy
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from anthill_sizer.views import xschem
from layout import primitives as p
from layout import tia
from layout.rules import tap_ring
from layout.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "designs" / "tia" / "sized.yaml"
NETLIST = ROOT / "netlist" / "tia.spice"
FAULTS = ("quarter_width_input_pair", "no_compensation_cap")
PORTS = ["VDD", "VSS", "VREF", "IN", "OUT", "FB"]
ROUTING = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


def patched(folder: Path, fault: str) -> Path:
    """A copy of the sized file with the fault's patch applied, as the fault's build does."""
    (folder / "designs" / "tia").mkdir(parents=True)
    shutil.copy(SIZED, folder / "designs" / "tia" / "sized.yaml")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    return folder / "designs" / "tia" / "sized.yaml"


@pytest.fixture(scope="module", params=("committed",) + FAULTS)
def drawn(request, tmp_path_factory):
    """(sized file read, layout drawn from it, the written path, the fault or "committed") for each sized file."""
    folder = tmp_path_factory.mktemp(request.param)
    path = SIZED if request.param == "committed" else patched(folder, request.param)
    gds = folder / "tia.gds"
    assert tia.main([str(path), str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    return xschem.read(path), layout, gds, request.param


def devices(sized):
    return [(cell, device) for cell in sized.cells for device in cell.devices]


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def test_each_patch_took(drawn):
    sized, _, _, fault = drawn
    found = {device.name: device for _, device in devices(sized)}
    committed = {device.name: device for _, device in devices(xschem.read(SIZED))}
    if fault == "no_compensation_cap":
        assert set(found) == set(committed) - {"CC"}
    for name in ("M1", "M2"):
        quarter = committed[name].sizes["finger_w_um"] / 4
        assert found[name].sizes["finger_w_um"] == (quarter if fault == "quarter_width_input_pair" else 4 * quarter)


CELL_NAME = re.compile(r"(?P<stem>.+?)(?:_half(?P<half>\d+)|_(?P<extra>dummy|ring))?\Z")


def owner(name: str, sized):
    """(cell, devices, what) of a placed cell: what is "device", "half", "dummy" or "ring"."""
    found = CELL_NAME.match(name)
    for cell in sized.cells:
        rest = found["stem"].removeprefix(f"{cell.instance}_")
        if rest == found["stem"]:
            continue
        names = {device.name: device for device in cell.devices}
        if rest in names:
            return cell, [names[rest]], found["extra"] or ("half" if found["half"] else "device")
        pairs = [[names[a], names[b]] for a in names for b in names if a != b and a + b == rest]
        if pairs:
            return cell, pairs[0], found["extra"] or "half"
    raise AssertionError(f"cell {name} belongs to no device of the sized file")


def bulk(cell, device) -> str:
    local = device.body if device.kind == "resistor" else device.nets["b"]
    return cell.ports.get(local, local)


def test_every_device_drawn_with_nothing_else_but_dummies_and_rings(drawn):
    sized, layout, _, _ = drawn
    drawn_devices = {}
    for instance in layout.cell(tia.TOP).each_inst():
        cell, owners, what = owner(instance.cell.name, sized)
        if what in ("device", "half"):
            assert len(owners) == 1
            drawn_devices.setdefault((cell.instance, owners[0].name), []).append(what)
    for cell, device in devices(sized):
        found = drawn_devices.pop((cell.instance, device.name))
        assert found == ["device"] * device.sizes["m"] or found == ["half", "half"], device.name
    assert drawn_devices == {}


def test_gate_and_mim_areas_follow_the_sized_file(drawn):
    sized, layout, _, _ = drawn
    areas = {}
    for instance in layout.cell(tia.TOP).each_inst():
        cell, owners, what = owner(instance.cell.name, sized)
        if what not in ("device", "half"):
            continue
        shapes = instance.cell
        if owners[0].kind in ("nmos", "pmos"):
            found = db.Region(shapes.begin_shapes_rec(layer(layout, "GatPoly"))) & \
                db.Region(shapes.begin_shapes_rec(layer(layout, "Activ")))
        else:
            found = db.Region(shapes.begin_shapes_rec(layer(layout, "MIM")))
        key = (cell.instance, owners[0].name)
        areas[key] = areas.get(key, 0) + found.area() * 1e-6
    for cell, device in devices(sized):
        sizes = device.sizes
        if device.kind in ("nmos", "pmos"):
            expected = sizes["finger_w_um"] * sizes["ng"] * sizes["l_um"] * sizes["m"]
        elif device.kind == "capacitor":
            expected = sizes["w_um"] * sizes["l_um"] * sizes["m"]
        else:
            continue
        assert areas[(cell.instance, device.name)] == pytest.approx(expected, rel=1e-6), device.name


def test_input_pair_alone_with_its_dummies_in_a_closed_ptap_ring(drawn):
    sized, layout, gds, _ = drawn
    pair = [(cell, device) for cell, device in devices(sized)
            if device.kind == "nmos" and cell.ports.get(device.nets["g"]) in ("IN", "VREF")]
    assert len(pair) == 2
    stem = f"{pair[0][0].instance}_{pair[0][1].name}{pair[1][1].name}"
    top = layout.cell(tia.TOP)
    ring = next(instance for instance in top.each_inst() if instance.cell.name == f"{stem}_ring")
    regions, texts = tap_ring.flat_regions(gds, ring.cell.name)
    assert tap_ring.ring_faults(regions, texts, "p", "SUB") == []
    hole = ring.cell.bbox().transformed(ring.trans).enlarged(-p.TAP_WIDTH, -p.TAP_WIDTH)
    inside = sorted(instance.cell.name for instance in top.each_inst()
                    if instance.cell.bbox().transformed(instance.trans).overlaps(hole) and instance != ring)
    halves = [f"{cell.instance}_{device.name}_half{index}" for cell, device in pair for index in (0, 1)]
    assert inside == sorted(halves + [f"{stem}_dummy"] * 2)


def test_six_pins_labelled_on_metal_in_the_top_cell(drawn):
    _, layout, _, _ = drawn
    top = layout.cell(tia.TOP)
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        pins = db.Region(top.shapes(layer(layout, f"{metal}.pin")))
        drawn_metal = db.Region(top.shapes(layer(layout, metal)))
        for shape in top.shapes(layer(layout, f"{metal}.text")).each():
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            if pins.interacting(db.Region(point)).count() and drawn_metal.interacting(db.Region(point)).count():
                found.setdefault(shape.text.string, []).append(metal)
    assert sorted(found) == sorted(PORTS)
    assert all(len(metals) == 1 for metals in found.values()), found


def nets_of(gds: Path):
    """A netlist of the routing metals alone, read afresh and flattened, for probing which shapes join."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(tia.TOP)
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layer(layout, name), name) for name in ROUTING}
    for lower, via, upper in zip(ROUTING[0::2], ROUTING[1::2], ROUTING[2::2]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[via])
        extractor.connect(layers[via], layers[upper])
    extractor.connect(layers["TopMetal1"])
    extractor.extract_netlist()
    return extractor, layers


def port_points(layout: db.Layout, sized):
    """(net of the top cell, metal, point in um, cell, port) of every primitive port in the block.

    A dummy's and a ring's ports belong to the bulk net of the devices they stand with.
    """
    top = layout.cell(tia.TOP)
    found = []
    for instance in top.each_inst():
        cell, owners, what = owner(instance.cell.name, sized)
        device = owners[0]
        nets = dict(device.nets, body=device.body) if device.kind == "resistor" else device.nets
        for port, (metal, box) in tia.pins(instance.cell).items():
            if what in ("dummy", "ring"):
                net = bulk(cell, device)
            else:
                local = nets[tia.TERMINALS[device.kind][port]]
                net = cell.ports.get(local, local)
            centre = box.transformed(instance.trans).center()
            found.append((net, metal, db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu), instance.cell.name, port))
    return found


def test_routing_joins_each_net_and_keeps_nets_apart(drawn):
    sized, layout, gds, _ = drawn
    points = port_points(layout, sized)
    extractor, layers = nets_of(gds)
    joined = {}
    for net, metal, point, cell, port in points:
        found = extractor.probe_net(layers[metal], point)
        assert found is not None, f"{cell}.{port}"
        joined.setdefault(net, set()).add(found.cluster_id)
    assert all(len(clusters) == 1 for clusters in joined.values()), joined
    clusters = [next(iter(found)) for found in joined.values()]
    assert len(set(clusters)) == len(clusters)


def netlist_plates() -> dict:
    """{(subcircuit, device): (first node, second node)} of every cap_cmim in the committed netlist."""
    found, current = {}, None
    for line in NETLIST.read_text().splitlines():
        tokens = line.split()
        if tokens[:1] == [".subckt"]:
            current = tokens[1]
        elif tokens and tokens[0].upper().startswith("X") and "cap_cmim" in tokens:
            found[(current, tokens[0][1:])] = (tokens[1], tokens[2])
    return found


def test_netlist_and_layout_put_each_mim_top_plate_on_its_top_net(drawn):
    sized, layout, gds, _ = drawn
    points = port_points(layout, sized)
    extractor, layers = nets_of(gds)
    plates = netlist_plates()
    caps = [(cell, device) for cell, device in devices(sized) if device.kind == "capacitor"]
    assert caps
    for cell, device in caps:
        if sized.path == SIZED:
            assert plates[(cell.name, device.name)] == (device.nets["top"], device.nets["bottom"])
        name = f"{cell.instance}_{device.name}"
        plate = {port: (metal, point) for net, metal, point, owner, port in points if owner == name}
        assert plate["PLUS"][0] == "TopMetal1" and plate["MINUS"][0] == "Metal5"
        for port, terminal in (("PLUS", "top"), ("MINUS", "bottom")):
            net = cell.ports.get(device.nets[terminal], device.nets[terminal])
            others = [(metal, point) for other, metal, point, owner, _ in points if other == net and owner != name]
            assert others, f"{name}.{port}: nothing else on {net}"
            cluster = extractor.probe_net(layers[plate[port][0]], plate[port][1]).cluster_id
            assert {extractor.probe_net(layers[metal], point).cluster_id for metal, point in others} == {cluster}


def test_swapped_plates_are_told_apart(drawn, tmp_path):
    # the same check must fail on a sized file whose cap has its top and bottom exchanged
    sized, layout, gds, _ = drawn
    sized = copy.deepcopy(sized)
    cell, device = next((cell, device) for cell, device in devices(sized) if device.kind == "capacitor")
    device.nets["top"], device.nets["bottom"] = device.nets["bottom"], device.nets["top"]
    points = port_points(layout, sized)
    extractor, layers = nets_of(gds)
    name = f"{cell.instance}_{device.name}"
    plus = next((metal, point) for net, metal, point, owner, port in points if owner == name and port == "PLUS")
    top = cell.ports.get(device.nets["top"], device.nets["top"])
    others = [(metal, point) for net, metal, point, owner, _ in points if net == top and owner != name]
    cluster = extractor.probe_net(layers[plus[0]], plus[1]).cluster_id
    assert {extractor.probe_net(layers[metal], point).cluster_id for metal, point in others} != {cluster}


def test_missing_and_garbled_sized_files_exit_2(tmp_path, capsys):
    assert tia.main([str(tmp_path / "none.yaml"), str(tmp_path / "tia.gds")]) == 2
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("format: [unclosed\n")
    assert tia.main([str(garbled), str(tmp_path / "tia.gds")]) == 2
    wrong = tmp_path / "wrong.yaml"
    wrong.write_text(SIZED.read_text().replace("l_um: 4.0", "l_um: 0.1", 1))
    assert tia.main([str(wrong), str(tmp_path / "tia.gds")]) == 2
    assert tia.main([str(SIZED)]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 4
    assert "none.yaml" in lines[0] and "garbled.yaml" in lines[1]
    assert "wrong.yaml" in lines[2] and "cells[0].devices[0]" in lines[2] and "Gat.a" in lines[2]
    assert not (tmp_path / "tia.gds").exists()
