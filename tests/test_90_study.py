"""The report is generated from results only; the papers' quotes match the seed texts."""
import shutil
import tomllib
from pathlib import Path

import pytest

from keeperbench import ROOT, report, study

CASES = ROOT / "tests" / "cases" / "study"
SEEDS = ROOT / "tests" / "fixtures" / "seeds"          # copied from ../shared/seeds by command
SHARED_SEEDS = ROOT.parent / "shared" / "seeds"


def test_report_from_results(tmp_path, monkeypatch):
    d = tmp_path / "study"
    shutil.copytree(CASES, d)
    monkeypatch.setattr(report, "STUDY", d)
    out = report.write(tmp_path / "study.md")
    text = out.read_text()
    # tables first, normalised to footless; the faster made-up case wins on its figure of merit
    assert text.index("### Local blocks") < text.index("### Which read path")
    assert "| lbl_footless |" in text and "| 1.00 | 1.00 |" in text
    assert "At tt, the highest UNA/(P t^2 A) is lbl_case_fast" in text


def test_fom_definition():
    m = {"energy_read_j": 3e-14, "read_delay_s": 2e-10, "area_block_um2": 100.0, "una_avg_v": 0.5}
    p_uw = 3e-14 / report.TCLK * 1e6
    assert report.fom(m) == pytest.approx(0.5 / (p_uw * 0.2 ** 2 * 100.0e-6))   # V/(uW ns2 mm2)


def test_seed_copies_equal_shared():
    """The fixtures are the shared copies, byte for byte (where the shared folder is beside the clone;
    on a bare clone the fixtures are what there is, and the quotes below are checked against them)."""
    if SHARED_SEEDS.is_dir():
        for f in sorted(SEEDS.glob("*.txt")):
            assert f.read_bytes() == (SHARED_SEEDS / f.name).read_bytes(), f.name
    assert sorted(f.name for f in SEEDS.glob("*.txt")) == ["000_8a57fa1ad6ad6046.txt", "001_b2d1cf82d1395356.txt"]


def test_paper_quotes_match_seeds():
    p = tomllib.loads((ROOT / "reports" / "papers.toml").read_text())
    fa = (SEEDS / p["asyaei_rf"]["file"]).read_text().splitlines()
    persian = str.maketrans("۰۱۲۳۴۵۶۷۸۹/", "0123456789.")
    power = fa[p["asyaei_rf"]["line_power"] - 1].translate(persian)
    delay = fa[p["asyaei_rf"]["line_delay"] - 1].translate(persian)
    assert f"{p['asyaei_rf']['power_proposed_mw']}" in power and f"{p['asyaei_rf']['power_conventional_mw']}" in power
    assert f"{p['asyaei_rf']['delay_proposed_ps']}" in delay and f"{p['asyaei_rf']['delay_conventional_ps']}" in delay
    gains = fa[p["asyaei_rf"]["line_gains"] - 1].translate(persian)
    assert f"{p['asyaei_rf']['power_gain_pct']}" in gains and f"{p['asyaei_rf']['delay_gain_pct']}" in gains
    fd = (SEEDS / p["daimary_table"]["file"]).read_text().splitlines()
    block = "\n".join(fd[p["daimary_table"]["line"] - 1:p["daimary_table"]["line"] + 4])
    for k in ("SFLD", "LCR", "CKCCD", "CCD"):
        pw, dl = p["daimary_table"][k]
        assert f"{k}\t{pw:g}\t{dl:g}" in block
    claims = fd[p["daimary_claims"]["line"] - 1]
    assert "20% and 15%" in claims


def test_release_refused_while_unmet_rows(tmp_path, monkeypatch):
    """`make release` refuses, naming the rows, while the unmet list holds one; with none it
    writes the bundle of views and reports."""
    from keeperbench import release
    rows = release.unmet_rows()
    if rows:
        with pytest.raises(SystemExit, match="release refused: .*" + rows[0]):
            release.bundle(tmp_path)
    monkeypatch.setattr(release, "unmet_rows", lambda: [])
    p = release.bundle(tmp_path)
    import tarfile
    names = tarfile.open(p).getnames()
    assert any(n.endswith("/lef/bitcell.lef") for n in names) and any(n.endswith("/reports/study.md") for n in names)
    assert any("/liberty/" in n for n in names) and any("/cdl/" in n for n in names) and any("/verilog/" in n for n in names)
