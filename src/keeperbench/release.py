"""`make release`: the release bundle, refused while the list of unmet figures holds a row.

The bundle build/release/oxide-keeper-bench-VERSION.tar.gz (VERSION from pyproject.toml) holds the
views of every cell (cdl/, lef/, liberty/, verilog/) and reports/. Nothing is built here: the
views are the committed ones, which the suite proves equal to what the sources regenerate."""
from __future__ import annotations

import sys
import tarfile
import tomllib
from pathlib import Path

from keeperbench import BUILD, ROOT

VIEWS = ("cdl", "lef", "liberty", "verilog", "reports")


def version() -> str:
    return tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]


def unmet_rows() -> list[str]:
    t = tomllib.loads((ROOT / "reports" / "unmet.toml").read_text())
    return [r["id"] for r in t.get("unmet", [])]


def bundle(out_dir: Path = BUILD / "release") -> Path:
    rows = unmet_rows()
    if rows:
        raise SystemExit(f"release refused: reports/unmet.toml holds {len(rows)} unmet figure(s): {', '.join(rows)}")
    name = f"oxide-keeper-bench-{version()}"
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.tar.gz"
    tmp = path.with_name(f".{path.name}.tmp")
    with tarfile.open(tmp, "w:gz") as tar:
        for d in VIEWS:
            for f in sorted((ROOT / d).rglob("*")):
                if f.is_file():
                    tar.add(f, arcname=f"{name}/{f.relative_to(ROOT)}")
    tmp.replace(path)
    return path


def main() -> int:
    print(f"wrote {bundle()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
