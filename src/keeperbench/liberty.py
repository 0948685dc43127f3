"""A small Liberty reader and a deterministic Liberty writer.

Reader: enough of the Liberty grammar for the kit's files (groups, simple and complex
attributes, quoted strings, backslash line continuations, /* */ and // comments). It keeps the
order of everything it reads.

Writer: fixed significant digits, cells/pins/arcs sorted, no dates, so the same data always
gives the same bytes.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from keeperbench.errors import FlowError

_TOKEN = re.compile(r'''
    (?P<ws>\s+|\\\n|/\*.*?\*/|//[^\n]*)
  | (?P<str>"(?:[^"\\]|\\.|\\\n)*")
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"]+)
''', re.X | re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)          # simple: name -> value
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.sub(kind, name)
        if len(found) != 1:
            raise FlowError(f"Liberty: expected one {kind}({name or ''}) in {self.kind}({self.name}), "
                            f"found {len(found)}", step="liberty")
        return found[0]

    def cx(self, name: str) -> list[str] | None:
        for n, a in self.complex:
            if n == name:
                return a
        return None


def _unquote(s: str) -> str:
    if len(s) >= 2 and s[0] == '"' and s[-1] == '"':
        return s[1:-1].replace("\\\n", "")
    return s


def _tokens(text: str):
    pos, n = 0, len(text)
    out = []
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            line = text.count("\n", 0, pos) + 1
            raise FlowError(f"Liberty: cannot read text at line {line}", step="liberty")
        pos = m.end()
        if m.lastgroup != "ws":
            out.append(m.group())
    return out


def parse(text: str) -> Group:
    """Parse Liberty text; returns the top group (normally `library`)."""
    toks = _tokens(text)
    i = 0

    def args_until_close(i):
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(_unquote(toks[i]))
            i += 1
        return args, i + 1

    def group_body(g: Group, i):
        while toks[i] != "}":
            name = toks[i]
            t = toks[i + 1]
            if t == ":":
                val = []
                i += 2
                while toks[i] != ";" and toks[i] != "}":
                    val.append(toks[i])
                    i += 1
                if toks[i] == ";":
                    i += 1
                g.attrs[name] = _unquote(" ".join(val))
            elif t == "(":
                args, i = args_until_close(i + 2)
                if toks[i] == "{":
                    child = Group(name, args)
                    i = group_body(child, i + 1)
                    g.groups.append(child)
                else:
                    if toks[i] == ";":
                        i += 1
                    g.complex.append((name, args))
            else:
                raise FlowError(f"Liberty: unexpected token '{t}' after '{name}'", step="liberty")
        return i + 1

    if len(toks) < 4 or toks[1] != "(":
        raise FlowError("Liberty: no top-level group found", step="liberty")
    args, i = args_until_close(2)
    top = Group(toks[0], args)
    if toks[i] != "{":
        raise FlowError("Liberty: top-level group has no body", step="liberty")
    group_body(top, i + 1)
    return top


def read(path: str | Path) -> Group:
    """Parse a Liberty file (cached while the file's size and mtime stay the same)."""
    p = Path(path)
    if not p.exists():
        raise FlowError(f"Liberty file {p} not found", step="liberty")
    st = p.stat()
    return _read(str(p.resolve()), st.st_mtime_ns, st.st_size)


@lru_cache(maxsize=8)
def _read(path: str, mtime_ns: int, size: int) -> Group:
    return parse(Path(path).read_text())


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values rows) of a table group; missing indices come from nowhere: the
    kit repeats them in every table, as does our writer."""
    i1 = floats(g.cx("index_1")[0]) if g.cx("index_1") else []
    i2 = floats(g.cx("index_2")[0]) if g.cx("index_2") else []
    rows = [floats(r) for r in (g.cx("values") or [])]
    return i1, i2, rows


# ---------------------------------------------------------------- writer

SIG = 6


def num(v: float) -> str:
    """Fixed significant digits, no '-0', plain exponent form when needed."""
    if v == 0:
        return "0"
    s = f"{v:.{SIG}g}"
    return "0" if s in ("-0", "0") else s


def _vec(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def write(lib: dict) -> str:
    """Render a library description (see characterise.to_liberty) as Liberty text.

    lib = {name, header: [(attr, value-string)], complex_header: [(attr, args-string)],
           templates: [(kind, name, [(var_attr, var)], [index lists])],
           cells: {cell: {area?, footprint?, leakage: [(when, value)], pins: {pin: {...}}}}}
    """
    o: list[str] = []
    w = o.append
    w(f"library ({lib['name']}) {{")
    for k, v in lib["header"]:
        w(f"  {k} : {v};")
    for k, v in lib.get("complex_header", []):
        w(f"  {k} ({v});")
    if "operating_conditions" in lib:
        oname, attrs = lib["operating_conditions"]
        w(f"  operating_conditions ({oname}) {{")
        for k, v in attrs:
            w(f"    {k} : {v};")
        w("  }")
        w(f"  default_operating_conditions : {oname};")
    for kind, name, variables, indices in lib["templates"]:
        w(f"  {kind} ({name}) {{")
        for k, v in variables:
            w(f"    {k} : {v};")
        for n, idx in enumerate(indices, 1):
            w(f"    index_{n} ({_vec(idx)});")
        w("  }")
    for cname in sorted(lib["cells"]):
        c = lib["cells"][cname]
        w(f"  cell ({cname}) {{")
        if "area" in c:
            w(f"    area : {num(c['area'])};")
        if "footprint" in c:
            w(f'    cell_footprint : "{c["footprint"]}";')
        leak = c.get("leakage", [])
        if leak:
            w(f"    cell_leakage_power : {num(sum(v for _, v in leak) / len(leak))};")
        for when, v in sorted(leak):
            w("    leakage_power () {")
            w(f"      value : {num(v)};")
            w(f'      when : "{when}";')
            w("    }")
        for pname in sorted(c["pins"]):
            p = c["pins"][pname]
            w(f"    pin ({pname}) {{")
            w(f'      direction : "{p["direction"]}";')
            if p["direction"] == "input":
                if "max_transition" in p:
                    w(f"      max_transition : {num(p['max_transition'])};")
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    w(f"      {k} : {num(p[k])};")
                for k in ("rise_capacitance_range", "fall_capacitance_range"):
                    w(f"      {k} ({num(p[k][0])}, {num(p[k][1])});")
            else:
                w(f'      function : "{p["function"]}";')
                for k in ("min_capacitance", "max_capacitance"):
                    if k in p:
                        w(f"      {k} : {num(p[k])};")
                for rel in sorted(p.get("timing", {})):
                    t = p["timing"][rel]
                    w("      timing () {")
                    w(f'        related_pin : "{rel}";')
                    w(f"        timing_sense : {t['sense']};")
                    w("        timing_type : combinational;")
                    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        if kind in t["tables"]:
                            _table(w, kind, t["template"], t["tables"][kind], "        ")
                    w("      }")
                for rel in sorted(p.get("power", {})):
                    t = p["power"][rel]
                    w("      internal_power () {")
                    w(f'        related_pin : "{rel}";')
                    for kind in ("rise_power", "fall_power"):
                        if kind in t["tables"]:
                            _table(w, kind, t["template"], t["tables"][kind], "        ")
                    w("      }")
            w("    }")
        w("  }")
    w("}")
    return "\n".join(o) + "\n"


def _table(w, kind, template, tab, ind):
    i1, i2, rows = tab
    w(f"{ind}{kind} ({template}) {{")
    w(f"{ind}  index_1 ({_vec(i1)});")
    w(f"{ind}  index_2 ({_vec(i2)});")
    w(f"{ind}  values ( \\")
    for n, r in enumerate(rows):
        sep = ", \\" if n < len(rows) - 1 else " \\"
        w(f"{ind}    {_vec(r)}{sep}")
    w(f"{ind}  );")
    w(f"{ind}}}")
