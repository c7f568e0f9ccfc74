"""Kit and corner access"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

LIBRARY = "sky130_fd_sc_hd"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


class KitError(Exception):
    """A kit file is missing, or an attribute in it is missing or garbled."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float


@dataclass(frozen=True)
class LibertyHeader:
    path: Path
    library: str
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float
    pulling_resistance_unit: float
    thresholds: Thresholds
    operating_conditions: str
    process: float
    voltage: float
    temperature: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    text: dict


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"{path}: kit folder not found")
    return path


def corner(name):
    """Parse a corner name such as tt_025C_1v80 or ff_n40C_1v95 whose process the kit has."""
    match = re.fullmatch(r"([a-z]+)_(?:n(\d\d)|(\d{3}))C_(\d)v(\d\d)", name)
    if not match:
        raise KitError(f"corner {name!r}: not of the form PROCESS_TEMPC_VvVV, for example tt_025C_1v80")
    process, below, above, volts, hundredths = match.groups()
    known = processes()
    if process not in known:
        raise KitError(
            f"corner {name!r}: has the form of a corner name, but the kit has no process {process!r} "
            f"({LIBRARY} has Liberty for {', '.join(known[:-1])} and {known[-1]})"
        )
    return Corner(
        name=name,
        process=process,
        temperature=-float(below) if below else float(above),
        voltage=int(volts) + int(hundredths) / 100.0,
    )


def processes():
    """Processes for which the kit ships the cell library's Liberty, from the file names."""
    folder = pdk_root() / "libs.ref" / LIBRARY / "lib"
    pattern = re.compile(rf"{LIBRARY}__([a-z]+)_n?\d+C_\dv\d\d\.lib")
    found = sorted({m.group(1) for m in (pattern.fullmatch(p.name) for p in folder.glob("*.lib")) if m})
    if not found:
        raise KitError(f"{folder}: no Liberty file of the form {LIBRARY}__PROCESS_TEMPC_VvVV.lib")
    return found


def liberty_path(corner_name):
    path = pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner_name}.lib"
    if not path.is_file():
        raise KitError(f"{path}: kit Liberty not found")
    return path


def netlist_path():
    path = pdk_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    if not path.is_file():
        raise KitError(f"{path}: kit netlist not found")
    return path


def lef_path():
    path = pdk_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise KitError(f"{path}: kit LEF not found")
    return path


def combined_library():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"{path}: combined model library not found")
    return path


# Device models

def model_lines(process, library=None):
    """Return the .param and .include lines of a .lib section, with absolute include paths.

    Including the section's files directly loads the models about 25 times faster in
    ngspice than the .lib statement, with the same results.
    """
    library = Path(library) if library else combined_library()
    if not library.is_file():
        raise KitError(f"{library}: model library not found")
    lines = []
    inside = False
    for number, raw in enumerate(library.read_text().splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not inside:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == process:
                inside = True
            continue
        if words[:1] and words[0].lower() == ".endl":
            if not lines:
                raise KitError(f"{library}:{number}: section {process} is empty")
            return lines
        if not line or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise KitError(f"{library}:{number}: garbled .include line: {line}")
            target = words[1].strip("\"'")
            path = (library.parent / target).resolve()
            if not path.is_file():
                raise KitError(f"{library}:{number}: included file {path} not found")
            lines.append(f".include {path}")
        elif words[0].lower() == ".param":
            lines.append(line)
        else:
            raise KitError(f"{library}:{number}: unexpected line in section {process}: {line}")
    if inside:
        raise KitError(f"{library}: section {process} has no .endl")
    raise KitError(f"{library}: no .lib section {process}")


# Liberty header

_UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*(f|p|n|u|m|k|)(s|f|v|a|w|ohm)\s*$", re.IGNORECASE)
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _header_text(path):
    text = path.read_text()
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if match is None:
        raise KitError(f"{path}: no cell group after the header")
    return text[: match.start()] + "}\n"


def _unit(path, name, value, kind):
    text = str(value).strip('"')
    match = _UNIT.match(text)
    if not match or match.group(3).lower() != kind:
        raise KitError(f"{path}: attribute {name} is garbled: {value!r}")
    return float(match.group(1)) * _PREFIX[match.group(2).lower()]


def _number(path, group, name):
    value = group.get(name)
    if value is None:
        raise KitError(f"{path}: attribute {name} is missing")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{path}: attribute {name} is garbled: {value!r}") from None


def read_liberty_header(path):
    """Read units, thresholds and operating conditions from a Liberty file's header."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: Liberty file not found")
    try:
        library = parse_liberty(_header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: header does not parse: {error}") from None

    def attribute(name):
        value = library.get(name)
        if value is None:
            raise KitError(f"{path}: attribute {name} is missing")
        return value

    load = attribute("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"{path}: attribute capacitive_load_unit is garbled: {load!r}")
    try:
        scale = float(load[0])
    except (TypeError, ValueError):
        raise KitError(f"{path}: attribute capacitive_load_unit is garbled: {load!r}") from None
    load_name = str(load[1]).strip('"')
    capacitance_unit = _unit(path, "capacitive_load_unit", f"{scale:g}{load_name}", "f")

    thresholds = {}
    for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
    ):
        value = _number(path, library, name)
        if name.endswith(("rise", "fall")) and not 0.0 < value < 100.0:
            raise KitError(f"{path}: attribute {name} is out of range: {value}")
        if name == "slew_derate_from_library" and not 0.0 < value <= 1.0:
            raise KitError(f"{path}: attribute {name} is out of range: {value}")
        thresholds[name] = value
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitError(
                f"{path}: attribute slew_lower_threshold_pct_{edge} ({lower:g}) is not below "
                f"slew_upper_threshold_pct_{edge} ({upper:g})"
            )

    name = str(attribute("default_operating_conditions")).strip('"')
    groups = [g for g in library.get_groups("operating_conditions") if str(g.args[0]).strip('"') == name]
    if len(groups) != 1:
        raise KitError(f"{path}: attribute operating_conditions ({name}) is missing")
    conditions = groups[0]

    return LibertyHeader(
        path=path,
        library=str(library.args[0]).strip('"'),
        time_unit=_unit(path, "time_unit", attribute("time_unit"), "s"),
        capacitance_unit=capacitance_unit,
        voltage_unit=_unit(path, "voltage_unit", attribute("voltage_unit"), "v"),
        current_unit=_unit(path, "current_unit", attribute("current_unit"), "a"),
        leakage_power_unit=_unit(path, "leakage_power_unit", attribute("leakage_power_unit"), "w"),
        pulling_resistance_unit=_unit(path, "pulling_resistance_unit", attribute("pulling_resistance_unit"), "ohm"),
        thresholds=Thresholds(
            input_rise=thresholds["input_threshold_pct_rise"] / 100.0,
            input_fall=thresholds["input_threshold_pct_fall"] / 100.0,
            output_rise=thresholds["output_threshold_pct_rise"] / 100.0,
            output_fall=thresholds["output_threshold_pct_fall"] / 100.0,
            slew_lower_rise=thresholds["slew_lower_threshold_pct_rise"] / 100.0,
            slew_upper_rise=thresholds["slew_upper_threshold_pct_rise"] / 100.0,
            slew_lower_fall=thresholds["slew_lower_threshold_pct_fall"] / 100.0,
            slew_upper_fall=thresholds["slew_upper_threshold_pct_fall"] / 100.0,
            slew_derate=thresholds["slew_derate_from_library"],
        ),
        operating_conditions=name,
        process=_number(path, conditions, "process"),
        voltage=_number(path, conditions, "voltage"),
        temperature=_number(path, conditions, "temperature"),
        nom_process=_number(path, library, "nom_process"),
        nom_voltage=_number(path, library, "nom_voltage"),
        nom_temperature=_number(path, library, "nom_temperature"),
        text={
            "time_unit": str(attribute("time_unit")).strip('"'),
            "voltage_unit": str(attribute("voltage_unit")).strip('"'),
            "current_unit": str(attribute("current_unit")).strip('"'),
            "leakage_power_unit": str(attribute("leakage_power_unit")).strip('"'),
            "pulling_resistance_unit": str(attribute("pulling_resistance_unit")).strip('"'),
            "capacitive_load_unit": (scale, load_name),
        },
    )


def check_corner(header, corner):
    """The header's operating conditions must be the corner's."""
    if abs(header.voltage - corner.voltage) > 1e-6 or abs(header.temperature - corner.temperature) > 1e-6:
        raise KitError(
            f"{header.path}: operating conditions {header.voltage} V, {header.temperature} C "
            f"are not those of corner {corner.name}"
        )


# Table range of a kit cell

@dataclass(frozen=True)
class TableRange:
    """Smallest and largest input slew (s) and output load (F) of a cell's kit tables."""

    slew_min: float
    slew_max: float
    load_min: float
    load_max: float


def _skip_quoted(text, start):
    """Index after a string or comment that starts at start, or start if there is none."""
    if text.startswith('"', start):
        end = text.find('"', start + 1)
    elif text.startswith("/*", start):
        end = text.find("*/", start + 2) + 1
    else:
        return start
    return len(text) if end <= 0 else end + 1


def cell_group(path, cell):
    """The text of one cell group of a Liberty file, from its name to its closing brace."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: Liberty file not found")
    text = path.read_text()
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE)
    if match is None:
        raise KitError(f"{path}: no cell {cell}")
    depth = 1
    index = match.end()
    while index < len(text):
        skipped = _skip_quoted(text, index)
        if skipped != index:
            index = skipped
            continue
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start(): index + 1]
        index += 1
    raise KitError(f"{path}: cell {cell} has no closing brace")


def _index(path, cell, table, name):
    value = table.get(name)
    if value is None:
        raise KitError(f"{path}: cell {cell}: attribute {name} of {table.group_name} is missing")
    try:
        numbers = [float(v) for v in str(value[0] if isinstance(value, list) else value).strip('"').split(",")]
    except (TypeError, ValueError, IndexError):
        raise KitError(f"{path}: cell {cell}: attribute {name} of {table.group_name} is garbled: {value!r}") from None
    if not numbers or any(not v > 0 for v in numbers):
        raise KitError(f"{path}: cell {cell}: attribute {name} of {table.group_name} is garbled: {value!r}")
    return numbers


def table_range(header, cell):
    """Slew and load range of a cell's delay tables in the kit Liberty that header was read from.

    The slews span index_1 of every cell_rise and cell_fall table. The loads span
    index_2 and reach at least the output pin's max_capacitance.
    """
    path = header.path
    try:
        group = parse_liberty("library (range) {\n" + cell_group(path, cell) + "\n}\n").get_groups("cell")[0]
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: cell {cell} does not parse: {error}") from None
    slews, loads, limits = [], [], []
    for pin in group.get_groups("pin"):
        if str(pin.get("direction")).strip('"') != "output":
            continue
        limit = pin.get("max_capacitance")
        if limit is None:
            name = str(pin.args[0]).strip('"')
            raise KitError(f"{path}: cell {cell}: attribute max_capacitance of pin {name} is missing")
        try:
            limits.append(float(limit))
        except (TypeError, ValueError):
            raise KitError(f"{path}: cell {cell}: attribute max_capacitance is garbled: {limit!r}") from None
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
                slews += _index(path, cell, table, "index_1")
                loads += _index(path, cell, table, "index_2")
    if not limits:
        raise KitError(f"{path}: cell {cell} has no output pin")
    if not slews:
        raise KitError(f"{path}: cell {cell} has no cell_rise or cell_fall table")
    return TableRange(
        slew_min=min(slews) * header.time_unit,
        slew_max=max(slews) * header.time_unit,
        load_min=min(loads) * header.capacitance_unit,
        load_max=max(max(loads), max(limits)) * header.capacitance_unit,
    )


# Cell area

def cell_area(cell, lef=None):
    """Area in square microns from the SIZE statement of the cell's MACRO."""
    lef = Path(lef) if lef else lef_path()
    if not lef.is_file():
        raise KitError(f"{lef}: LEF file not found")
    inside = False
    for number, line in enumerate(lef.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["MACRO"]:
            raise KitError(f"{lef}:{number}: MACRO {cell} has no END before the next MACRO")
        elif inside and words[:1] == ["SIZE"]:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise KitError(f"{lef}:{number}: SIZE of {cell} is garbled: {line.strip()}")
            try:
                width, height = float(words[1]), float(words[3])
            except ValueError:
                raise KitError(f"{lef}:{number}: SIZE of {cell} is garbled: {line.strip()}") from None
            if width <= 0 or height <= 0:
                raise KitError(f"{lef}:{number}: SIZE of {cell} is not positive")
            return width * height
        elif inside and words[:2] == ["END", cell]:
            break
    if inside:
        raise KitError(f"{lef}: MACRO {cell} has no SIZE")
    raise KitError(f"{lef}: no MACRO {cell}")
