"""The bandgap's xschem symbol, views/bandgap.sym, against its template's ports."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pigment_ring.sizing import load_bandgap

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "views" / "bandgap.sym"
CASE = ROOT / "tests" / "cases" / "bandgap_sym.sch"
CASE_NETS = {"VDD": "VDD", "VSS": "GND", "VREF": "VREF", "IPTAT": "IPTAT", "VBIASU": "VBIASU", "VBIASL": "VBIASL"}
DIRS = {"VDD": "inout", "VSS": "inout", "VREF": "out", "IPTAT": "out", "VBIASU": "inout", "VBIASL": "inout"}
TEST_PORTS = {"VBIASU", "VBIASL"}
PIN = re.compile(r"^B 5 [-\d.eE ]+\{([^}]*)\}", re.M)
ATTR = re.compile(r'(\w+)=("[^"]*"|\S+)')


class ViewError(Exception):
    pass


def symbol_pins(path: Path) -> list[dict[str, str]]:
    if not path.is_file():
        raise ViewError(f"{path.name}: no such symbol file ({path})")
    pins = [dict(ATTR.findall(m.group(1))) for m in PIN.finditer(path.read_text())]
    for place, pin in enumerate(pins, 1):
        name = pin.get("name", "?")
        if pin.get("pinnumber") != str(place):
            # xschem's @pinlist follows the file's order, not pinnumber
            raise ViewError(f"{path.name}: pin {name} is B 5 line {place} of the file but has "
                            f"pinnumber={pin.get('pinnumber')}")
    return pins


def check_pins(path: Path, ports: list[str]) -> None:
    names = [p["name"] for p in symbol_pins(path)]
    for port in ports:
        if port not in names:
            raise ViewError(f"{path.name}: pin {port} missing")
    for name in names:
        if name not in ports:
            raise ViewError(f"{path.name}: pin {name} is not a port of the template")
    for n, (name, port) in enumerate(zip(names, ports), 1):
        if name != port:
            raise ViewError(f"{path.name}: pin {n} is {name}, the template's port {n} is {port}")


def netlist_case(out: Path) -> str:
    if shutil.which("xschem") is None:
        raise ViewError("xschem: not on PATH")
    cmd = ["xschem", "-n", "-s", "-q", "-x", "-o", str(out),
           "--tcl", f'set XSCHEM_LIBRARY_PATH "{ROOT}:$XSCHEM_SHAREDIR/xschem_library"', str(CASE)]
    env = {**os.environ, "HOME": str(out)}
    run = subprocess.run(cmd, cwd=out, env=env, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    spice = out / f"{CASE.stem}.spice"
    if run.returncode != 0 or not spice.is_file():
        raise ViewError(f"xschem exited {run.returncode}: {run.stdout}{run.stderr}")
    return spice.read_text().replace("\n+", " ")


@pytest.fixture(scope="module")
def ports() -> list[str]:
    return load_bandgap(ROOT / "designs" / "bandgap.toml").ports


def test_case_netlists_the_block_in_port_order(ports, tmp_path: Path):
    lines = [ln.split() for ln in netlist_case(tmp_path).splitlines() if ln.lower().startswith("x1 ")]
    assert lines == [["x1", *(CASE_NETS[p] for p in ports), "bandgap"]]


def test_symbol_pins_are_the_template_ports(ports):
    check_pins(SYMBOL, ports)
    pins = {p["name"]: p for p in symbol_pins(SYMBOL)}
    assert {n: p["dir"] for n, p in pins.items()} == DIRS
    assert {n for n, p in pins.items() if p.get("test") == "true"} == TEST_PORTS


def test_symbol_names_the_subcircuit():
    k = re.search(r"^K \{(.*?)\}$", SYMBOL.read_text(), re.M | re.S).group(1)
    assert dict(ATTR.findall(k)) == {"type": "subcircuit", "format": '"@name @pinlist @symname"',
                                      "template": '"name=x1"', "default_schematic": "ignore"}


def test_missing_pin_fails(ports, tmp_path: Path):
    copy = tmp_path / "bandgap.sym"
    copy.write_text(re.sub(r"^B 5 .*name=VBIASL .*\n", "", SYMBOL.read_text(), flags=re.M))
    with pytest.raises(ViewError, match="pin VBIASL missing"):
        check_pins(copy, ports)


def test_swapped_pins_fail(ports, tmp_path: Path):
    copy = tmp_path / "bandgap.sym"
    text = SYMBOL.read_text().replace("name=VREF ", "name=@ ").replace("name=IPTAT ", "name=VREF ")
    copy.write_text(text.replace("name=@ ", "name=IPTAT "))
    with pytest.raises(ViewError, match="pin 3 is IPTAT, the template's port 3 is VREF"):
        check_pins(copy, ports)


def test_missing_symbol_fails(ports, tmp_path: Path):
    with pytest.raises(ViewError, match="no such symbol file"):
        check_pins(tmp_path / "bandgap.sym", ports)


def test_xschem_off_path_fails(tmp_path: Path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ViewError, match="xschem: not on PATH"):
        netlist_case(tmp_path)
