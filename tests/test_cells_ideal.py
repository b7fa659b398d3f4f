"""Product cells hold kit devices and wiring capacitors only."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases"

# element letters that are allowed: kit devices and project subcircuits, wiring capacitors
ALLOWED = {"x", "c"}
IDEAL = {
    "r": "resistor",
    "v": "voltage source",
    "i": "current source",
    "e": "voltage-controlled voltage source",
    "f": "current-controlled current source",
    "g": "voltage-controlled current source",
    "h": "current-controlled voltage source",
    "b": "behavioural source",
    "s": "voltage-controlled switch",
    "w": "current-controlled switch",
    "l": "inductor",
    "k": "coupled inductor",
    "a": "XSPICE model",
    "d": "diode outside the kit",
    "q": "bipolar outside the kit",
    "j": "JFET outside the kit",
    "m": "MOSFET outside the kit",
    "t": "transmission line",
    "o": "transmission line",
    "u": "transmission line",
    "y": "transmission line",
    "z": "MESFET",
    "n": "OSDI device",
    "p": "coupled transmission line",
}
DIRECTIVES = {".subckt", ".ends", ".include", ".param"}


def statements(path):
    """Logical lines of a SPICE file, continuations joined, with their first line number."""
    joined = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.split("$", 1)[0].split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number}: continuation with nothing before it")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return joined


def ideal_elements(path):
    """Every element or model card of a cell file that is not a kit device, a subcircuit or a capacitor."""
    found = []
    depth = 0
    subcircuits = 0
    for number, line in statements(path):
        fields = line.split()
        word = fields[0].lower()
        if word.startswith("."):
            if word not in DIRECTIVES:
                found.append((Path(path).name, number, fields[0], f"directive {word}"))
            elif word == ".subckt":
                if len(fields) < 2:
                    raise ValueError(f"{path}:{number}: subcircuit without a name")
                depth += 1
                subcircuits += 1
            elif word == ".ends":
                depth -= 1
                if depth < 0:
                    raise ValueError(f"{path}:{number}: .ends without .subckt")
            continue
        if len(fields) < 3:
            raise ValueError(f"{path}:{number}: element with fewer than two nodes: {line}")
        letter = word[0]
        if letter in ALLOWED:
            continue
        if letter not in IDEAL:
            raise ValueError(f"{path}:{number}: unknown element {fields[0]}")
        found.append((Path(path).name, number, fields[0], IDEAL[letter]))
    if depth != 0:
        raise ValueError(f"{path}: {depth} subcircuit(s) not closed")
    if subcircuits == 0:
        raise ValueError(f"{path}: no subcircuit")
    return found


def test_product_cells_hold_no_ideal_element():
    files = sorted(CELLS.glob("*.sp"))
    assert len(files) >= 15, f"only {len(files)} cell files in {CELLS}"
    found = [item for path in files for item in ideal_elements(path)]
    assert found == [], "ideal elements in product cells:\n" + "\n".join(
        f"  {name}:{number} {element} ({kind})" for name, number, element, kind in found)


def test_every_ideal_element_is_found():
    found = ideal_elements(CASES / "cells_ideal_mixed.sp")
    names = [element for _, _, element, _ in found]
    assert names == ["Rtie", "vbias", "ileak", "ebuf", "gmirror", "fcopy", "hsense", "bgain", "sw1",
                     "lwire", "aclk", "dclamp", ".model"]
    assert found[0][1] == 9
    assert found[0][3] == "resistor"


def test_kit_devices_and_capacitors_pass():
    assert ideal_elements(CASES / "cells_ideal_clean.sp") == []


@pytest.mark.parametrize("case", ["cells_ideal_unbalanced.sp", "cells_ideal_orphan.sp"])
def test_garbled_cell_fails(case):
    with pytest.raises(ValueError):
        ideal_elements(CASES / case)


def test_missing_cell_fails():
    with pytest.raises(FileNotFoundError):
        ideal_elements(CASES / "no_such_cell.sp")
