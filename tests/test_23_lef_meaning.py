"""Every committed LEF is right in meaning, not only equal to what the generator writes today: its
pins are the hand CDL's ports, each pin's DIRECTION is the CDL's *.PININFO direction (written by
hand, by function), USE POWER is the net the CDL ties the PMOS bulks to and USE GROUND the NMOS
bulks' net, USE CLOCK the clock pins (CLK, CLKIN) and SIGNAL the rest. A head slice (no CDL of its
own) agrees with its block on every pin they share. Damaged copies (a supply's USE, an output's
DIRECTION, a pin dropped) are caught."""
import re
from pathlib import Path

import pytest

from keeperbench import ROOT
from keeperbench.cells import get

LEFS = sorted(p.stem for p in (ROOT / "lef").glob("*.lef"))
DIRS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def lef_pins(text: str) -> dict[str, dict]:
    out = {}
    for m in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.S | re.M):
        b = m.group(2)
        d, u = re.search(r"DIRECTION (\w+) ;", b), re.search(r"USE (\w+) ;", b)
        out[m.group(1)] = {"direction": d and d.group(1), "use": u and u.group(1)}
    return out


def _subckts(path: Path, out: dict) -> dict:
    """Every .SUBCKT of a CDL file and the files it includes: name -> (ports, body lines)."""
    lines = path.read_text().splitlines()
    k = 0
    while k < len(lines):
        ln = lines[k]
        m = re.match(r"\.INCLUDE\s+(\S+)", ln, re.I)
        if m:
            _subckts(path.parent / m.group(1), out)
        if re.match(r"\.SUBCKT\s", ln, re.I):
            ports, name, j = ln.split()[2:], ln.split()[1], k + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            e = next(x for x in range(j, len(lines)) if lines[x].upper().startswith(".ENDS"))
            out[name] = (ports, lines[k:e])
            k = e
        k += 1
    return out


def _bulks(name: str, subs: dict) -> tuple[set[str], set[str]]:
    """The nets of a subcircuit that PMOS and NMOS bulks tie to, through its instances too."""
    ports, body = subs[name]
    pb, nb = set(), set()
    for ln in body[1:]:
        f = ln.split()
        if not f or f[0].startswith(("*", "+")):
            continue
        if f[0][0] in "Mm" and len(f) > 5:
            (pb if "pmos" in f[5] else nb).add(f[4])
        elif f[0][0] in "Xx":
            child = next((x for x in f[1:] if x in subs and "=" not in x), None)
            if child:
                cp, cn = _bulks(child, subs)
                conn = dict(zip(subs[child][0], f[1:f.index(child)]))
                pb |= {conn[x] for x in cp if x in conn}
                nb |= {conn[x] for x in cn if x in conn}
    return pb, nb


def cdl_top(name: str) -> tuple[list[str], dict[str, str], set[str], set[str]]:
    """(ports, PININFO directions, PMOS bulk nets, NMOS bulk nets) of the CDL's top subcircuit."""
    path = ROOT / "cdl" / get(name).CDL
    subs = _subckts(path, {})
    ports, body = subs[name]
    info = ""
    for ln in body:
        if ln.startswith("*.PININFO"):
            info += ln[len("*.PININFO"):]
        elif ln.startswith("*+") and info:
            info += " " + ln[2:]
        elif info:
            break
    dirs = dict(x.split(":") for x in info.split())
    pb, nb = _bulks(name, subs)
    return ports, dirs, pb, nb


def problems(name: str, text: str) -> list[str]:
    pins = lef_pins(text)
    mod = get(name)
    bad = []
    if getattr(mod, "CDL", None):
        ports, dirs, pb, nb = cdl_top(name)
        if set(pins) != set(ports):
            bad.append(f"pins {sorted(set(pins) ^ set(ports))} differ from the CDL's ports")
        for p, a in pins.items():
            if p in dirs and a["direction"] != DIRS[dirs[p]]:
                bad.append(f"{p}: DIRECTION {a['direction']}, the CDL says {DIRS[dirs[p]]}")
            want = ("POWER" if p in pb and p in ports else "GROUND" if p in nb and p in ports
                    else "CLOCK" if re.fullmatch(r"CLK(IN)?", p) else "SIGNAL")
            if a["use"] != want:
                bad.append(f"{p}: USE {a['use']}, want {want}")
        missing = [p for p in ports if p not in dirs]
        if missing:
            bad.append(f"the CDL gives no *.PININFO direction for {missing}")
    else:                                   # a companion (head slice): agree with its block
        parent = mod.parent.NAME
        theirs = lef_pins((ROOT / "lef" / f"{parent}.lef").read_text())
        for p, a in pins.items():
            if p in theirs and a != theirs[p]:
                bad.append(f"{p}: {a}, its block {parent} has {theirs[p]}")
        if not set(pins) & set(theirs):
            bad.append(f"no pin shared with {parent}")
    return bad


@pytest.mark.parametrize("name", LEFS)
def test_lef_pins_mean_what_the_cdl_says(name):
    assert problems(name, (ROOT / "lef" / f"{name}.lef").read_text()) == []


def _damage(text: str, pin: str, old: str, new: str) -> str:
    i = text.index(f"  PIN {pin}\n")
    j = text.index(f"  END {pin}\n", i)
    block = text[i:j]
    assert old in block, (pin, old)
    return text[:i] + block.replace(old, new, 1) + text[j:]


@pytest.mark.parametrize("name, pin, old, new", [
    ("okb_inv_1", "VDD", "USE POWER", "USE SIGNAL"),
    ("lbl_footless", "OUT1", "DIRECTION OUTPUT", "DIRECTION INPUT"),
    ("column_footless", "VSS", "USE GROUND", "USE POWER"),
    ("rs_driver", "CLK", "USE CLOCK", "USE SIGNAL"),
    ("lbl_footless_head", "OUT0", "DIRECTION OUTPUT", "DIRECTION INOUT"),
])
def test_damaged_lef_meaning_is_caught(name, pin, old, new):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    assert problems(name, _damage(text, pin, old, new)), (name, pin)


def test_dropped_pin_is_caught():
    text = (ROOT / "lef" / "bitcell.lef").read_text()
    i = text.index("  PIN DIN\n")
    j = text.index("  END DIN\n") + len("  END DIN\n")
    assert any("differ from the CDL" in p for p in problems("bitcell", text[:i] + text[j:]))
