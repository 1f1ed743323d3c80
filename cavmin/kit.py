import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from cavmin import CavminError
from cavmin.liberty import reader

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
GMIN = 1e-15
HEADER_CORNER = "tt_025C_1v80"

# liberty functions of the cells, by their output pin
FUNCTIONS = {
    "inv_2": {"Y": "!A"},
    "nor3_1": {"Y": "!(A | B | C)"},
    "a2bb2oi_1": {"Y": "!((!A1_N & !A2_N) | (B1 & B2))"},
    "mux2i_1": {"Y": "!((A0 & !S) | (A1 & S))"},
    "xnor2_1": {"Y": "!(A ^ B)"},
    "buf_8": {"X": "A"},
    "nand2_1": {"Y": "!(A & B)"},
    "nor2_1": {"Y": "!(A | B)"},
}
STUDY_CELLS = ("inv_2", "nor3_1", "a2bb2oi_1", "mux2i_1", "xnor2_1", "buf_8")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    window: float
    kit_liberty: str = ""

    def supply(self, port):
        level = SUPPLIES[port]
        return self.vdd if level == "vdd" else level


# window: the first pass's settling time after an input edge, doubled while an output has not settled
CORNERS = {
    "ntv": Corner("ntv", "tt", 0.70, 25.0, 20e-6),
    "ss_n40C_1v28": Corner("ss_n40C_1v28", "ss", 1.28, -40.0, 200e-9, "ss_n40C_1v28"),
}


def polarity(model):
    """+1 for the NMOS, -1 for the PMOS of the cells."""
    if model not in DEVICES:
        raise CavminError(f"unknown device {model!r}; the devices are {', '.join(DEVICES)}")
    return -1 if "pfet" in model else 1


def corner(name):
    if name not in CORNERS:
        raise CavminError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CavminError("PDK_ROOT is not set; it names the folder that holds sky130A")
    path = Path(root) / KIT
    if not path.is_dir():
        raise CavminError(f"PDK_ROOT={root} holds no {KIT}")
    return path


def combined_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def cell_netlist_file():
    return pdk_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


def shipped_liberty(name):
    path = pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{name}.lib"
    if not path.is_file():
        raise CavminError(f"the kit ships no Liberty {path.name}")
    return path


def full_name(cell):
    """sky130_fd_sc_hd__NAME from NAME or the full name; another library's prefix is refused."""
    if "__" in cell:
        prefix, short = cell.split("__", 1)
        if prefix != LIBRARY:
            raise CavminError(f"cell {cell}: {prefix} is not a library of the kit here (only {LIBRARY})")
    else:
        short = cell
    if short not in FUNCTIONS:
        raise CavminError(f"unknown cell {cell!r}; the cells are {', '.join(FUNCTIONS)}")
    return f"{LIBRARY}__{short}"


def short_name(cell):
    return full_name(cell).split("__", 1)[1]


# model deck

def model_lines(process):
    """The .param and .include lines of one section of the combined models, with absolute paths."""
    path = combined_library()
    if not path.is_file():
        raise CavminError(f"no combined model library at {path}")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and len(words) == 2 and words[1] == process:
            inside = True
        elif words[0].lower() == ".endl" and inside:
            return lines
        elif inside and words[0].lower() == ".param":
            lines.append(line.strip())
        elif inside and words[0].lower() == ".include":
            target = (path.parent / words[1].strip("\"'")).resolve()
            if not target.is_file():
                raise CavminError(f"{path}: section {process} includes {target}, which is missing")
            lines.append(f'.include "{target}"')
        elif inside and words[0].lower() == ".lib":
            raise CavminError(f"{path}: section {process} loads another section, which the model deck does not follow")
    raise CavminError(f"{path}: no section {process!r}")


INCLUDE = re.compile(rb'^\s*\.include\s+["\']?([^"\'\s]+)', re.I | re.M)


def included(path, seen):
    """Every file that path includes, at any depth, in the order ngspice reads them."""
    path = path.resolve()
    if path in seen:
        return
    if not path.is_file():
        raise CavminError(f"the model deck includes {path}, which is missing")
    seen[path] = path.read_bytes()
    for match in INCLUDE.finditer(seen[path]):
        included(path.parent / match[1].decode(), seen)


def model_deck(process, folder):
    """Writes build/models/PROCESS.spice and returns (path, hash); the hash covers every model file it reaches."""
    lines = model_lines(process)
    text = f"* {process} models of the combined set, included directly\n" + "\n".join(lines) + "\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{process}.spice"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    seen = {}
    for line in lines:
        if line.lower().startswith(".include"):
            included(Path(line.split('"')[1]), seen)
    digest = hashlib.sha256(text.encode())
    for found, content in seen.items():
        digest.update(str(found).encode() + b"\0" + content)
    return path, digest.hexdigest()[:16]


# liberty header of the shipped library

HEADER_KEYS = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library",
)
UNIT = re.compile(r"^(\d+(?:\.\d*)?)\s*([a-zA-Z]+)$")
SCALES = {"s": 1, "ns": 1e-9, "ps": 1e-12, "us": 1e-6, "v": 1, "mv": 1e-3, "ma": 1e-3, "ua": 1e-6, "a": 1,
          "kohm": 1e3, "ohm": 1, "nw": 1e-9, "uw": 1e-6, "pw": 1e-12, "mw": 1e-3, "pf": 1e-12, "ff": 1e-15}


def read_header(path=None):
    """Units, thresholds and derate of the shipped library, as given and as SI scales."""
    path = path or shipped_liberty(HEADER_CORNER)
    top = reader.parse(reader.header_text(path), str(path))
    header = {}
    for key in HEADER_KEYS:
        if key not in top.attributes:
            raise CavminError(f"{path}: the header has no {key}")
        text = top.attributes[key].strip('"').strip()
        if key.endswith("_unit"):
            match = UNIT.match(text)
            if not match or match[2].lower() not in SCALES:
                raise CavminError(f"{path}: {key} {text!r} is no unit")
            header[key] = text
            header[key + "_si"] = float(match[1]) * SCALES[match[2].lower()]
        else:
            try:
                header[key] = float(text)
            except ValueError:
                raise CavminError(f"{path}: {key} {text!r} is no number") from None
            if key.endswith("_pct") or "_pct_" in key:
                if not 0 < header[key] < 100:
                    raise CavminError(f"{path}: {key} {text} lies outside 0 to 100 %")
    load = [items for name, items in top.complex if name == "capacitive_load_unit"]
    if not load or len(load[0]) != 2:
        raise CavminError(f"{path}: the header has no capacitive_load_unit")
    try:
        scale = float(load[0][0])
    except ValueError:
        raise CavminError(f"{path}: capacitive_load_unit {load[0]} is garbled") from None
    unit = load[0][1].strip('"').lower()
    if unit not in SCALES:
        raise CavminError(f"{path}: capacitive_load_unit {load[0]} is garbled")
    header["capacitive_load_unit"] = (scale, unit)
    header["capacitive_load_unit_si"] = scale * SCALES[unit]
    if header["slew_derate_from_library"] <= 0:
        raise CavminError(f"{path}: slew_derate_from_library must be positive")
    return header


def kit_index(cell, corner_name):
    """index_1 and index_2 (library units) of the shipped delay tables of one cell at a kit corner."""
    path = shipped_liberty(corner_name)
    top = reader.parse(reader.cell_text(path, full_name(cell)), f"{path} {cell}")
    group = top.groups[0]
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            for table in timing.all("cell_rise"):
                return table.values("index_1"), table.values("index_2")
    raise CavminError(f"{path}: {cell} has no cell_rise table")


# cell netlist

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple
    text: str

    @property
    def inputs(self):
        return tuple(port for port in self.ports if port not in SUPPLIES and port not in FUNCTIONS[short_name(self.name)])

    @property
    def outputs(self):
        return tuple(FUNCTIONS[short_name(self.name)])


SIZE = re.compile(r"^(w|l)=([0-9.eE+-]+)(u?)$", re.I)


def microns(text, source):
    match = SIZE.match(text)
    if not match:
        raise CavminError(f"{source}: size {text!r} is garbled")
    # the kit netlists rely on .option scale=1e-6, so 650000u is 0.65 um
    value = float(match[2])
    return value * 1e-6 if match[3] else value


def read_cell(cell, path=None):
    """The subcircuit of one cell from the kit's SPICE netlist."""
    name = full_name(cell)
    path = Path(path or cell_netlist_file())
    if not path.is_file():
        raise CavminError(f"no cell netlist {path}")
    lines = path.read_text().splitlines()
    start = next((at for at, line in enumerate(lines) if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise CavminError(f"{path}: no subcircuit {name}")
    ports = tuple(lines[start].split()[2:])
    devices, body = [], [lines[start]]
    for at in range(start + 1, len(lines)):
        line = lines[at]
        body.append(line)
        words = line.split()
        where = f"{path}:{at + 1}"
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if not words[0][0] in "Xx" or len(words) != 8:
            raise CavminError(f"{where}: {line.strip()!r} is no transistor line of the form X D G S B MODEL w= l=")
        if words[5] not in DEVICES:
            raise CavminError(f"{where}: unknown device {words[5]}")
        sizes = {word.split("=")[0].lower(): microns(word, where) for word in words[6:]}
        if set(sizes) != {"w", "l"}:
            raise CavminError(f"{where}: a transistor needs w= and l=")
        devices.append(Device(words[0], *words[1:5], words[5], sizes["w"], sizes["l"]))
    else:
        raise CavminError(f"{path}: subcircuit {name} has no .ends")
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
    if missing := [port for port in ports if port not in nets]:
        raise CavminError(f"{path}: ports {missing} of {name} reach no device")
    expected = set(FUNCTIONS[short_name(name)]) | set(SUPPLIES)
    if not expected <= set(ports):
        raise CavminError(f"{path}: {name} lacks ports {sorted(expected - set(ports))}")
    return Subcircuit(name, ports, tuple(devices), "\n".join(body) + "\n")


def write_netlist(subcircuit, folder):
    """The cell's subcircuit as its own file under folder, rewritten only where it changed."""
    path = Path(folder) / f"{subcircuit.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != subcircuit.text:
        path.write_text(subcircuit.text)
    return path


def cell_area(cell):
    """Area in square microns from the SIZE line of the kit's LEF."""
    path = pdk_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    text = path.read_text() if path.is_file() else ""
    match = re.search(r"^MACRO\s+" + re.escape(full_name(cell)) + r"\s*$(.*?)^END\s+" + re.escape(full_name(cell)), text, re.M | re.S)
    size = match and re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match[1])
    if not size:
        raise CavminError(f"{path}: no SIZE for {full_name(cell)}")
    return round(float(size[1]) * float(size[2]), 6)
