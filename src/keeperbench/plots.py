"""Plots and layout pictures of the study (build/study/), linked from build/study/index.md.

UNA against keeper size (sizing ladders), delay / energy / leakage per variant (blocks and
columns, tt and ss), and a KLayout picture of each column. matplotlib is imported here only:
`make study` installs it; without it the plots are skipped with a message."""
from __future__ import annotations

import subprocess
from pathlib import Path

from keeperbench import BUILD, ROOT, kit
from keeperbench.study import CORNERS, STUDY


def _plt():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        return plt
    except ImportError:
        return None


def pareto(res: dict, out: Path, plt) -> list[Path]:
    """Read delay against core area and against energy per read, every swept point of each
    column (drawn and extracted), the chosen point ringed."""
    made = []
    for xkey, xlabel, scale, tag in (("area_core_um2", "core area (um2)", 1.0, "area"),
                                     ("energy_read_tt_j", "energy per read at tt (fJ)", 1e15, "energy")):
        fig, ax = plt.subplots(figsize=(6, 4))
        n = 0
        for name, r in sorted(res.items()):
            sw = r.get("sweep") if isinstance(r, dict) else None
            if not sw:
                continue
            xs = [p[xkey] * scale for p in sw["points"]]
            ys = [p["read_delay_tt_s"] * 1e12 for p in sw["points"]]
            ax.plot(xs, ys, "o", label=name)
            best = [p for p in sw["points"] if p["point"] == sw.get("best")]
            for p in best:
                ax.plot([p[xkey] * scale], [p["read_delay_tt_s"] * 1e12], "o", ms=12, mfc="none", mec="k")
            n += 1
        if not n:
            plt.close(fig)
            continue
        ax.set_xlabel(xlabel)
        ax.set_ylabel("RS -> Q at tt (ps)")
        ax.set_title("speed sweep (ringed: chosen)")
        ax.legend(fontsize=7)
        fig.tight_layout()
        path = out / f"pareto_delay_{tag}.png"
        fig.savefig(path, dpi=110)
        plt.close(fig)
        made.append(path)
    return made


def una_vs_keeper(res: dict, out: Path, plt) -> Path | None:
    fig, ax = plt.subplots(figsize=(6, 4))
    n = 0
    for name, r in sorted(res.items()):
        s = r.get("sizing") if isinstance(r, dict) else None
        if not s:
            continue
        lad = s["ladder"]
        ax.plot([x["K"] for x in lad], [x["una_tt_v"] for x in lad], "o-", label=f"{name} tt")
        ax.plot([x["K"] for x in lad], [x["una_ff_v"] for x in lad], "s--", label=f"{name} ff 125C")
        n += 1
    if not n:
        plt.close(fig)
        return None
    ax.axhline(0.36, color="k", lw=0.8)
    ax.set_xlabel("keeper ratio K")
    ax.set_ylabel("UNA (average definition), V")
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)
    return out


def bars(res: dict, prefix: str, out: Path, plt) -> Path | None:
    rows = [(n, r) for n, r in sorted(res.items()) if n.startswith(prefix) and r.get("measure_tt")]
    if not rows:
        return None
    keys = [("read_delay_s", 1e12, "read delay, ps"), ("energy_read_j", 1e15, "energy per read, fJ"),
            ("leak_eval_125_w", 1e9, "leakage, evaluate hold, 125 C, nW")]
    fig, axes = plt.subplots(1, 3, figsize=(12, 4))
    for ax, (k, sc, lab) in zip(axes, keys):
        x = range(len(rows))
        for j, cn in enumerate(CORNERS):
            ax.bar([i + 0.4 * j for i in x], [r[f"measure_{cn}"][k] * sc for _, r in rows], 0.4, label=cn)
        ax.set_xticks([i + 0.2 for i in x])
        ax.set_xticklabels([n.replace(prefix, "") for n, _ in rows], rotation=30, fontsize=7)
        ax.set_title(lab, fontsize=9)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)
    return out


def layout_png(name: str, out: Path) -> Path | None:
    gds = BUILD / name / f"{name}.gds"
    if not gds.exists():
        return None
    lyp = kit.tech() / "klayout" / "tech" / "sg13g2.lyp"
    cmd = [kit.tool("klayout"), "-zz", "-r", str(ROOT / "scripts" / "layout_png.py"),
           "-rd", f"gds={gds}", "-rd", f"top={name}", "-rd", f"out={out}", "-rd", f"lyp={lyp}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    return out if p.returncode == 0 and out.exists() else None


def write(res: dict, out_dir: Path = STUDY) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    lines = ["# Study plots and layout pictures", "", f"Report: {ROOT / 'reports' / 'study.md'}", ""]
    plt = _plt()
    if plt is None:
        lines.append("matplotlib is not installed here (make study installs it): no plots.")
    else:
        for title, path in (("UNA against keeper ratio", una_vs_keeper(res, out_dir / "una_vs_keeper.png", plt)),
                            ("Local blocks", bars(res, "lbl_", out_dir / "blocks.png", plt)),
                            ("Columns", bars(res, "column_", out_dir / "columns.png", plt))):
            if path:
                lines += [f"## {title}", "", f"![{title}]({path.name})", ""]
        for path in pareto(res, out_dir, plt):
            lines += [f"## {path.stem.replace('_', ' ')}", "", f"![{path.stem}]({path.name})", ""]
    for name in sorted(n for n in res if n.startswith("column_")):
        p = layout_png(name, out_dir / f"{name}.png")
        if p:
            lines += [f"## Layout of {name}", "", f"![{name}]({p.name})", ""]
    idx = out_dir / "index.md"
    idx.write_text("\n".join(lines) + "\n")
    return idx
