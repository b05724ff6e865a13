import ast
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from anthill_sizer import files
from anthill_sizer import kit as kits

FORMAT = "anthill-sizer sized 1"
VERSION = "xschem version=3.4.7 file_version=1.2"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# xschem setup folder and device library per kit
XSCHEM_SETUP = {"ihp-sg13g2": ("libs.tech/xschem", "sg13g2_pr")}

# terminals in symbol pin order
TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "resistor": ("plus", "minus"),
             "capacitor": ("top", "bottom")}
# least whole number, or None for positive
SIZES = {
    "nmos": {"finger_w_um": None, "l_um": None, "ng": 1, "m": 1},
    "pmos": {"finger_w_um": None, "l_um": None, "ng": 1, "m": 1},
    "resistor": {"w_um": None, "l_um": None, "b": 0, "m": 1},
    "capacitor": {"w_um": None, "l_um": None, "m": 1},
}

# drawing grid in xschem units
COLUMN_PITCH = 300
PASSIVE_PITCH = 250
ROW_PITCH = 240
STUB = 30
PORT_PITCH = 40


class ViewError(ValueError):
    """Bad sized file or a failed view build; the message is one line naming the file."""


@dataclass
class Device:
    name: str
    kind: str
    model: str
    role: str
    nets: dict                  # terminal: net, in symbol pin order
    sizes: dict
    body: str = ""
    value: str = ""

    def properties(self) -> dict:
        sizes = self.sizes
        if self.kind in ("nmos", "pmos"):
            return {"name": self.name, "l": f"{number(sizes['l_um'])}u",
                    "w": f"{number(sizes['finger_w_um'] * sizes['ng'])}u", "ng": sizes["ng"],
                    "m": sizes["m"], "model": self.model, "spiceprefix": "X"}
        # Passives get w and l in metres (e-6): the kit symbols compute their C and R labels from them.
        common = {"name": self.name, "model": self.model, "w": f"{number(sizes['w_um'])}e-6",
                  "l": f"{number(sizes['l_um'])}e-6"}
        if self.kind == "resistor":
            found = dict(common, body=self.body, b=sizes["b"], m=sizes["m"], spiceprefix="X")
            return dict(found, value=self.value) if self.value else found
        return dict(common, m=sizes["m"], spiceprefix="X")

    def netlist_sizes(self) -> dict:
        sizes = self.sizes
        if self.kind in ("nmos", "pmos"):
            return {"w": sizes["finger_w_um"] * sizes["ng"] * 1e-6, "l": sizes["l_um"] * 1e-6,
                    "ng": sizes["ng"], "m": sizes["m"]}
        found = {"w": sizes["w_um"] * 1e-6, "l": sizes["l_um"] * 1e-6, "m": sizes["m"]}
        if self.kind == "resistor":
            found["b"] = sizes["b"]
        return found


@dataclass
class Cell:
    name: str
    instance: str
    about: str
    ports: dict                 # own port: net of the top cell, in subcircuit order
    devices: list = field(default_factory=list)


@dataclass
class Sized:
    path: Path
    block: str
    kit: str
    ports: list
    cells: list

    @property
    def source(self) -> str:
        """The sized file as generated files name it: relative, so that no view holds an absolute path."""
        return os.path.relpath(self.path.resolve(), Path.cwd())


def number(value) -> str:
    return f"{round(float(value), 6):.12g}"


def engineering(value: float) -> str:
    for scale, suffix in ((1e6, "M"), (1e3, "k"), (1.0, "")):
        if abs(value) >= scale:
            return f"{value / scale:.4g}{suffix}"
    return f"{value:.4g}"


def read(path) -> Sized:
    """A sized file checked for every key the views use; other keys are left alone."""
    path = Path(path)
    document = files.read_yaml(path, ViewError, "sized file")
    if not isinstance(document, dict):
        raise ViewError(f"{path}: expected a mapping with format, block, kit, ports and cells")

    def fail(key, expected, found):
        shown = "nothing" if found is None else repr(found)
        raise ViewError(f"{path}: key '{key}': expected {expected}, found {shown}")

    if document.get("format") != FORMAT:
        fail("format", repr(FORMAT), document.get("format"))
    block = document.get("block")
    if not isinstance(block, str) or not NAME.match(block):
        fail("block", "a plain name", block)
    kit_name = document.get("kit")
    try:
        record = kits.kit(kit_name)
    except kits.KitError as error:
        raise ViewError(f"{path}: key 'kit': {str(error).removeprefix('kit: ')}") from None
    if kit_name not in XSCHEM_SETUP:
        fail("kit", f"a kit with xschem symbols ({', '.join(XSCHEM_SETUP)})", kit_name)
    models = {record.nmos: "nmos", record.pmos: "pmos", record.resistor: "resistor",
              record.capacitor: "capacitor"}

    ports = document.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and NAME.match(port)
                                                          for port in ports):
        fail("ports", "a list of plain net names", ports)
    duplicate = repeated(ports)
    if duplicate:
        fail("ports", "each port once", duplicate)

    entries = document.get("cells")
    if not isinstance(entries, list) or not entries:
        fail("cells", "a list of cells", entries)
    cells = []
    for index, entry in enumerate(entries):
        cells.append(read_cell(entry, f"cells[{index}]", models, fail))
    for key in ("name", "instance"):
        names = [getattr(cell, key) for cell in cells]
        duplicate = repeated(([block] if key == "name" else []) + names)
        if duplicate:
            index = len(names) - 1 - names[::-1].index(duplicate)
            fail(f"cells[{index}].{key}", f"a {key} used once, and no cell named as the block", duplicate)

    reached = {net for cell in cells for net in cell.ports.values()}
    for port in ports:
        if port not in reached:
            fail("ports", f"every port reaching a port of some cell; '{port}' reaches none", ports)
    check_case(ports + sorted(reached - set(ports)), "ports", fail)
    return Sized(path=path, block=block, kit=kit_name, ports=ports, cells=cells)


def read_cell(entry, key, models, fail) -> Cell:
    if not isinstance(entry, dict):
        fail(key, "a mapping with name, instance, about, ports and devices", entry)
    for name in ("name", "instance"):
        if not isinstance(entry.get(name), str) or not NAME.match(entry[name]):
            fail(f"{key}.{name}", "a plain name", entry.get(name))
    if not isinstance(entry.get("about"), str) or not entry["about"].strip():
        fail(f"{key}.about", "a line of words", entry.get("about"))
    ports = entry.get("ports")
    if not isinstance(ports, dict) or not ports:
        fail(f"{key}.ports", "a mapping of own port to net of the top cell", ports)
    for own, net in ports.items():
        if not isinstance(own, str) or not NAME.match(own) or not isinstance(net, str) or not NAME.match(net):
            fail(f"{key}.ports", "plain names on both sides", {own: net})
    cell = Cell(name=entry["name"], instance=entry["instance"], about=" ".join(entry["about"].split()),
                ports=dict(ports))

    devices = entry.get("devices")
    if not isinstance(devices, list) or not devices:
        fail(f"{key}.devices", "a list of devices", devices)
    for index, item in enumerate(devices):
        cell.devices.append(read_device(item, f"{key}.devices[{index}]", models, fail))
    duplicate = repeated([device.name.upper() for device in cell.devices])
    if duplicate:
        fail(f"{key}.devices", f"device names unique in cell {cell.name}, in any case", duplicate)

    nets = {net for device in cell.devices for net in device.nets.values()}
    for device in cell.devices:
        if device.kind == "resistor" and device.body not in nets | set(ports):
            fail(f"{key}.devices[{cell.devices.index(device)}].body",
                 f"a net of cell {cell.name} (a port or a net on some device pin)", device.body)
    check_case(list(ports) + sorted(nets - set(ports)), f"{key}.devices", fail)
    return cell


def read_device(item, key, models, fail) -> Device:
    if not isinstance(item, dict):
        fail(key, "a mapping with name, device, role, nets and sizes", item)
    name = item.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        fail(f"{key}.name", "a plain name", name)

    def wrong(entry, expected):
        fail(f"{key}.{entry}", f"{expected} for device {name}", item.get(entry))

    model = item.get("device")
    if model not in models:
        wrong("device", f"one of {', '.join(models)}")
    kind = models[model]
    role = item.get("role")
    if not isinstance(role, str) or not role.strip():
        wrong("role", "a line of words")

    nets = {}
    for terminal in TERMINALS[kind]:
        if not isinstance(item.get(terminal), str) or not NAME.match(item[terminal]):
            wrong(terminal, "a plain net name")
        nets[terminal] = item[terminal]
    body = ""
    if kind == "resistor":
        if not isinstance(item.get("body"), str) or not NAME.match(item["body"]):
            wrong("body", "a plain net name")
        body = item["body"]

    sizes = {}
    for size, least in SIZES[kind].items():
        value = item.get(size)
        if least is not None:
            if isinstance(value, bool) or not isinstance(value, int) or value < least:
                wrong(size, f"a whole number of at least {least}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            wrong(size, "a positive number")
        sizes[size] = value
    return Device(name=name, kind=kind, model=model, role=" ".join(role.split()), nets=nets, sizes=sizes,
                  body=body)


def repeated(names):
    seen = set()
    for name in names:
        if name in seen:
            return name
        seen.add(name)
    return None


def check_case(nets, key, fail):
    # ngspice folds case, so OUT and Out would be one node there and two in xschem
    seen = {}
    for net in nets:
        if net.upper() in seen and seen[net.upper()] != net:
            fail(key, "net names that differ in more than case", f"{seen[net.upper()]} and {net}")
        seen[net.upper()] = net


def quote(text: str) -> str:
    return re.sub(r"([{}\\])", r"\\\1", text)


def attributes(values: dict) -> str:
    return "{" + " ".join(f"{key}={value}" for key, value in values.items()) + "}"


class Drawing:

    def __init__(self, note: str, kind_block: str = ""):
        self.note = note
        self.kind_block = kind_block
        self.lines, self.boxes, self.texts, self.wires, self.instances = [], [], [], [], []
        self.labels = 0

    def text(self, words, x, y, size=0.3, layer=None, flip=0, center=False):
        extra = " ".join(([f"layer={layer}"] if layer is not None else []) + (["hcenter=true"] if center else []))
        self.texts.append(f"T {{{quote(words)}}} {x:g} {y:g} 0 {flip} {size:g} {size:g} {{{extra}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={net}}}")

    def place(self, symbol, x, y, properties, rotation=0, flip=0):
        self.instances.append(f"C {{{symbol}}} {x:g} {y:g} {rotation} {flip} {attributes(properties)}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.place("lab_pin.sym", x, y, {"name": f"l{self.labels}", "lab": net}, flip=flip)

    def stub(self, x, y, dx, dy, net):
        self.wire(x, y, x + dx, y + dy, net)
        self.label(x + dx, y + dy, net, flip=0 if dx < 0 else 1)

    def render(self) -> str:
        head = [f"v {{{VERSION}", f"* {quote(self.note)}", "}", "G {}", f"K {{{self.kind_block}}}",
                "V {}", "S {}", "E {}"]
        return "\n".join(head + self.lines + self.boxes + self.texts + self.wires + self.instances) + "\n"


def symbol_pins(name: str, ports: dict, directions: dict, sides: dict) -> dict:
    # inouts to the shorter side
    chosen = {port: sides.get(port) or {"in": "left", "out": "right"}.get(directions[port]) for port in ports}
    for port in ports:
        if chosen[port] is None:
            counts = {side: list(chosen.values()).count(side) for side in ("left", "right")}
            chosen[port] = "left" if counts["left"] <= counts["right"] else "right"
    placed = {side: [port for port in ports if chosen[port] == side] for side in ("left", "right", "top", "bottom")}
    rows = max(len(placed["left"]), len(placed["right"]), 1)
    across = max(len(placed["top"]), len(placed["bottom"]), 1)
    half_height = 20 * rows + 20
    # about 6 units a character for pin names, 9 for the centred cell name
    widest = max((len(port) for port in placed["left"] + placed["right"]), default=0)
    half_width = max(80, 40 * across + 40, 10 * math.ceil((6 * widest + 4.5 * max(len(name), 8) + 20) / 10))
    where = {}
    for side, names in placed.items():
        for index, port in enumerate(names):
            if side in ("left", "right"):
                offset = -20 * (len(names) - 1) + 40 * index
                x = -half_width - 20 if side == "left" else half_width + 20
                where[port] = (side, x, offset)
            else:
                offset = -40 * (len(names) - 1) + 80 * index
                y = -half_height - 20 if side == "top" else half_height + 20
                where[port] = (side, offset, y)
    return {"pins": where, "half_width": half_width, "half_height": half_height}


def symbol(name: str, ports: dict, directions: dict, sides: dict, note: str) -> str:
    shape = symbol_pins(name, ports, directions, sides)
    half_width, half_height = shape["half_width"], shape["half_height"]
    drawing = Drawing(note, kind_block='type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n')
    drawing.lines += [f"L 4 {-half_width} {-half_height} {half_width} {-half_height} {{}}",
                      f"L 4 {half_width} {-half_height} {half_width} {half_height} {{}}",
                      f"L 4 {half_width} {half_height} {-half_width} {half_height} {{}}",
                      f"L 4 {-half_width} {half_height} {-half_width} {-half_height} {{}}"]
    for port in ports:
        side, x, y = shape["pins"][port]
        inner = {"left": (x + 20, y), "right": (x - 20, y), "top": (x, y + 20), "bottom": (x, y - 20)}[side]
        drawing.lines.append(f"L 4 {x:g} {y:g} {inner[0]:g} {inner[1]:g} {{}}")
        drawing.boxes.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                             f"{{name={port} dir={directions[port]}}}")
        if side == "left":
            drawing.text(port, inner[0] + 5, y - 6, 0.2)
        elif side == "right":
            drawing.text(port, inner[0] - 5, y - 6, 0.2, flip=1)
        elif side == "top":
            drawing.text(port, x + 4, inner[1] + 3, 0.2)
        else:
            drawing.text(port, x + 4, inner[1] - 15, 0.2)
    drawing.text("@symname", 0, -7, 0.3, center=True)
    drawing.text("@name", -half_width, -half_height - 20, 0.25)
    return drawing.render()


def cell_pin_roles(cell: Cell) -> tuple:
    """Direction and symbol side of each port, from the device terminals it reaches."""
    reached = {port: set() for port in cell.ports}
    for device in cell.devices:
        for terminal, net in device.nets.items():
            if net in reached:
                reached[net].add((device.kind, terminal))
        if device.body in reached:
            reached[device.body].add((device.kind, "body"))
    directions, sides = {}, {}
    for port, terminals in reached.items():
        kinds = {terminal for _, terminal in terminals}
        if terminals and kinds == {"g"}:
            directions[port] = "in"
        elif "d" in kinds and not kinds & {"s", "b", "body"}:
            directions[port] = "out"
        else:
            directions[port] = "inout"
        if terminals & {("pmos", "s"), ("pmos", "b")}:
            sides[port] = "top"
        elif terminals & {("nmos", "b"), ("resistor", "body")}:
            sides[port] = "bottom"
    return directions, sides


def top_pin_roles(sized: Sized) -> tuple:
    found = {port: ([], []) for port in sized.ports}
    for cell in sized.cells:
        directions, sides = cell_pin_roles(cell)
        for own, net in cell.ports.items():
            if net in found:
                found[net][0].append(directions[own])
                found[net][1].append(sides.get(own))
    directions, sides = {}, {}
    for port, (reached, placed) in found.items():
        if set(reached) == {"in"}:
            directions[port] = "in"
        elif "out" in reached and "inout" not in reached:
            directions[port] = "out"
        else:
            directions[port] = "inout"
        for side in ("top", "bottom"):
            if side in placed:
                sides[port] = side
                break
    return directions, sides


def layout(cell: Cell) -> dict:
    """PMOS on top, stacked NMOS and passives in the middle, NMOS on the negative rail below."""
    order = {device.name: index for index, device in enumerate(cell.devices)}
    upper = [device for device in cell.devices if device.kind == "pmos"]
    middle = [device for device in cell.devices if device.kind == "nmos" and device.nets["s"] != device.nets["b"]]
    lower = [device for device in cell.devices if device.kind == "nmos" and device.nets["s"] == device.nets["b"]]
    passive = [device for device in cell.devices if device.kind in ("resistor", "capacitor")]

    # columns from each PMOS down its drain
    columns, used = [], set()
    for device in upper:
        column = {0: device}
        below = next((other for other in middle if other.name not in used and other.nets["d"] == device.nets["d"]),
                     None)
        if below is not None:
            column[1] = below
            used.add(below.name)
        columns.append(column)
    columns += [{1: device} for device in middle if device.name not in used]

    def bottom_net(column):
        return column[1].nets["s"] if 1 in column else column[0].nets["d"] if 0 in column else None

    # rail parts under their columns
    shared = []
    for device in sorted(lower + passive, key=lambda device: order[device.name]):
        top_net = next(iter(device.nets.values()))
        claimed = [column for column in columns if 2 not in column and bottom_net(column) == top_net]
        if not claimed:
            continue
        for column in claimed:
            column[2] = device
        if len(claimed) > 1:
            shared.append((device, claimed))
        used.add(device.name)
    columns += [{1: device} for device in passive if device.name not in used]
    columns += [{2: device} for device in lower if device.name not in used]
    columns.sort(key=lambda column: min(order[device.name] for device in column.values()))

    # narrower passive columns
    xs, x = [], 0
    for index, column in enumerate(columns):
        if index:
            mos = any(device.kind in ("nmos", "pmos") for device in column.values())
            x += COLUMN_PITCH if mos else PASSIVE_PITCH
        xs.append(x)
    rows = sorted({row for column in columns for row in column})
    spots = {}
    for index, column in enumerate(columns):
        for row, device in column.items():
            spots[device.name] = (xs[index], ROW_PITCH * rows.index(row))

    # shared parts between their columns
    for device, claimed in shared:
        indices = [index for index, column in enumerate(columns) if any(column is other for other in claimed)]
        between = range(min(indices), max(indices) + 1)
        if all(2 not in columns[index] or columns[index][2] is device for index in between):
            spots[device.name] = (sum(xs[index] for index in indices) / len(indices), spots[device.name][1])
        else:
            spots[device.name] = (xs[-1] + COLUMN_PITCH, spots[device.name][1])
            xs.append(xs[-1] + COLUMN_PITCH)
    return spots


def draw_device(drawing: Drawing, device: Device, x: float, y: float, library: str):
    role = (x - 60, y + 80)
    if device.kind in ("resistor", "capacitor"):
        # in line with drain and source
        x += 20
    drawing.place(f"{library}/{device.model}.sym", x, y, device.properties())
    nets = device.nets
    if device.kind in ("nmos", "pmos"):
        upper, lower = ("d", "s") if device.kind == "nmos" else ("s", "d")
        drawing.stub(x + 20, y - 30, 0, -STUB, nets[upper])
        drawing.stub(x + 20, y + 30, 0, STUB, nets[lower])
        drawing.stub(x - 20, y, -STUB, 0, nets["g"])
        # the kit symbol's size labels sit right of the bulk pin; its wire runs in the gap between l and ng
        drawing.stub(x + 20, y, 70, 0, nets["b"])
    else:
        first, second = list(nets.values())
        drawing.stub(x, y - 30, 0, -STUB, first)
        drawing.stub(x, y + 30, 0, STUB, second)
    drawing.text(device.role, *role, 0.25, layer=8)


def cell_schematic(cell: Cell, library: str, note: str) -> str:
    drawing = Drawing(note)
    directions, _ = cell_pin_roles(cell)
    drawing.text(f"{cell.name}: {cell.about}", -420, -240, 0.5)
    for index, port in enumerate(cell.ports):
        pin = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[directions[port]]
        drawing.place(pin, -400, -60 + PORT_PITCH * index, {"name": f"p{index + 1}", "lab": port})
    spots = layout(cell)
    for device in cell.devices:
        draw_device(drawing, device, *spots[device.name], library)
    return drawing.render()


def top_schematic(sized: Sized, note: str) -> str:
    drawing = Drawing(note)
    directions, _ = top_pin_roles(sized)
    names = [cell.name for cell in sized.cells]
    drawing.text(f"{sized.block}: {', '.join(names[:-1])} and {names[-1]}" if len(names) > 1
                 else f"{sized.block}: {names[0]}", -420, -240, 0.5)
    for index, port in enumerate(sized.ports):
        pin = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[directions[port]]
        drawing.place(pin, -400, -60 + PORT_PITCH * index, {"name": f"p{index + 1}", "lab": port})
    x = 0
    for cell in sized.cells:
        cell_directions, cell_sides = cell_pin_roles(cell)
        shape = symbol_pins(cell.name, cell.ports, cell_directions, cell_sides)
        x += shape["half_width"] + 140
        drawing.place(f"{cell.name}.sym", x, 0, {"name": cell.instance})
        for own, net in cell.ports.items():
            side, dx, dy = shape["pins"][own]
            step = {"left": (-STUB, 0), "right": (STUB, 0), "top": (0, -STUB), "bottom": (0, STUB)}[side]
            drawing.stub(x + dx, dy, step[0], step[1], net)
        drawing.text(cell.about, x - shape["half_width"], shape["half_height"] + 80, 0.25, layer=8)
        x += shape["half_width"] + 160
    return drawing.render()


def resistance(kit_name: str, device: Device) -> str:
    """The kit symbol's own resistance expression, evaluated here: xschem 3.4.7 leaves its expr_eng() unread."""
    folder, library = XSCHEM_SETUP[kit_name]
    path = kits.kit_folder(kit_name) / folder / library / f"{device.model}.sym"
    found = re.search(r'value=\\*"expr_eng\((.*)\)\\*"', path.read_text()) if path.is_file() else None
    if found is None:
        raise ViewError(f"{path}: no resistance expression (value=\"expr_eng(...)\") in the template")
    sizes = device.sizes
    values = {"w": sizes["w_um"] * 1e-6, "l": sizes["l_um"] * 1e-6, "b": sizes["b"], "m": sizes["m"]}
    text = re.sub(r"@(\w+)", lambda match: repr(values[match.group(1)]) if match.group(1) in values else "?",
                  found.group(1))
    try:
        return engineering(arithmetic(ast.parse(text.strip(), mode="eval").body))
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise ViewError(f"{path}: resistance expression {found.group(1).strip()!r} is not plain arithmetic") \
            from None


def arithmetic(node) -> float:
    operations = {ast.Add: float.__add__, ast.Sub: float.__sub__, ast.Mult: float.__mul__,
                  ast.Div: float.__truediv__}
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -arithmetic(node.operand)
    if isinstance(node, ast.BinOp) and type(node.op) in operations:
        return operations[type(node.op)](arithmetic(node.left), arithmetic(node.right))
    raise ValueError(ast.dump(node))


def replace(path: Path, text: str) -> Path:
    """Written under a temporary name and renamed when whole."""
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    partial.replace(path)
    return path


def write(sized: Sized, root) -> list:
    """Schematic and symbol of the block and of each cell, into ROOT/xschem; returns the written paths."""
    folder = Path(root) / "xschem"
    folder.mkdir(parents=True, exist_ok=True)
    library = XSCHEM_SETUP[sized.kit][1]
    note = f"Generated by anthill-sizer views from {sized.source}; change the specification, not this file."
    for cell in sized.cells:
        for device in cell.devices:
            if device.kind == "resistor":
                device.value = resistance(sized.kit, device)

    written = []
    for cell in sized.cells:
        directions, sides = cell_pin_roles(cell)
        written.append(replace(folder / f"{cell.name}.sch", cell_schematic(cell, library, note)))
        written.append(replace(folder / f"{cell.name}.sym", symbol(cell.name, cell.ports, directions, sides, note)))
    directions, sides = top_pin_roles(sized)
    ports = {port: port for port in sized.ports}
    written.append(replace(folder / f"{sized.block}.sch", top_schematic(sized, note)))
    written.append(replace(folder / f"{sized.block}.sym", symbol(sized.block, ports, directions, sides, note)))
    return written
