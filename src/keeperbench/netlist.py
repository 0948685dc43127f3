"""Small SPICE netlist utilities: subcircuit ports, exposing internal nodes, instance lines."""
from __future__ import annotations

import re
from pathlib import Path

from keeperbench.errors import FlowError
from keeperbench.spice import mos_to_subckt


# Bench node names of the supplies. Not "vdd": numparam rewrites a node named like the runner's
# .param vdd on X lines (seen in the kit-cell benches), silently grounding the circuit.
SUPPLY = {"VDD": "vpwr", "VSS": "vgnd"}


def _joined(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def ports(text: str, name: str) -> list[str]:
    for ln in _joined(text):
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            return [p for p in f[2:] if "=" not in p]
    raise FlowError(f"subcircuit {name} not found in netlist", cell=name, step="simulate")


def expose(text: str, name: str, nodes: list[str]) -> str:
    """Add internal nodes (by name) to the .subckt port list so a bench can probe or force them."""
    have = ports(text, name)
    body = "\n".join(_joined(text))
    for n in nodes:
        if n in have:
            continue
        if not re.search(rf"(?<![\w#$.]){re.escape(n)}(?![\w#$])", body.split(f".subckt {name}", 1)[-1]):
            raise FlowError(f"node {n} not found in the netlist of {name}; is its label drawn?",
                            cell=name, step="simulate")
    extra = [n for n in nodes if n not in have]
    out = []
    for ln in _joined(text):
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            ln = ln + " " + " ".join(extra)
        out.append(ln)
    return "\n".join(out) + "\n"


def instance(inst: str, name: str, port_list: list[str], conn: dict[str, str]) -> str:
    """X line connecting ports by name; every port must be given."""
    missing = [p for p in port_list if p not in conn]
    if missing:
        raise FlowError(f"bench leaves port(s) {', '.join(missing)} of {name} unconnected",
                        cell=name, step="simulate")
    return f"{inst} " + " ".join(conn[p] for p in port_list) + f" {name}"


def inline_includes(path: Path) -> str:
    """The file's text with .INCLUDE lines replaced by the included files (resolved beside it),
    so a bench run in another folder sees the whole hierarchy."""
    out = []
    for ln in path.read_text().splitlines():
        m = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?", ln, re.I)
        if m:
            inc = (path.parent / m.group(1)).resolve()
            if not inc.exists():
                raise FlowError(f"{path}: included file {inc} not found", step="simulate")
            out.append(f"* --- {inc.name} ---")
            out.append(inline_includes(inc))
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def present(path: Path, nodes: list[str]) -> list[str]:
    """The nodes of the list that the netlist names (optional probes)."""
    text = path.read_text()
    return [n for n in nodes if re.search(rf"(?<![\w#$.]){re.escape(n)}(?![\w#$])", text)]


def for_sim(path: Path, name: str, expose_nodes: list[str] = ()) -> tuple[str, list[str]]:
    """Netlist text ready to include in a bench (hand CDL's M devices become X calls), and its ports."""
    text = inline_includes(path)
    if path.suffix.lower() == ".cdl":
        text = flatten(mos_to_subckt(text), name)
    if expose_nodes:
        text = expose(text, name, list(expose_nodes))
    return text, ports(text, name)


def flatten(text: str, top: str) -> str:
    """Expand instances of subcircuits defined in text into top, so that internal nodes can be
    forced and probed like those of a flat extracted netlist. An instance XR<i> (our row naming)
    maps inner node N to N_<i>, the label the layout gives it; others to <inst>.N."""
    subs: dict[str, tuple[list[str], list[str]]] = {}
    cur = None
    for ln in _joined(text):
        f = ln.split()
        if not f or ln.lstrip().startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            cur = f[1]
            subs[cur] = ([p for p in f[2:] if "=" not in p], [])
        elif f[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur][1].append(ln)
    if top not in subs:
        raise FlowError(f"subcircuit {top} not found", cell=top, step="simulate")

    def expand(name: str, conn: dict[str, str], tag: str) -> list[str]:
        ports, body = subs[name]
        out = []
        for ln in body:
            f = ln.split()
            if f[0][0] in "Xx":
                args = [a for a in f[1:] if "=" not in a]
                params = [a for a in f[1:] if "=" in a]
                model = args[-1]
                if model in subs:
                    inner = dict(zip(subs[model][0], [node(a, conn, tag) for a in args[:-1]]))
                    m = re.match(r"^[Xx]R(\d+)$", f[0])
                    out += expand(model, inner, m.group(1) if m else f[0])
                    continue
            nodes_end = next((i for i, a in enumerate(f[1:], 1) if "=" in a or a.startswith("sg13")), len(f))
            new = [f[0] + (f"_{tag}" if tag else "")] + [node(a, conn, tag) for a in f[1:nodes_end]] + f[nodes_end:]
            out.append(" ".join(new))
        return out

    def node(a: str, conn: dict[str, str], tag: str) -> str:
        if a in conn:
            return conn[a]
        if a in ("0", "gnd", "GND"):
            return a
        return f"{a}_{tag}" if tag and re.match(r"^\d+$", tag) else (f"{tag}.{a}" if tag else a)

    ports = subs[top][0]
    body = expand(top, {p: p for p in ports}, "")
    return f".subckt {top} " + " ".join(ports) + "\n" + "\n".join(body) + f"\n.ends {top}\n"
