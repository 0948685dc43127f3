"""Static reference read column (issues 6 and 12): build from source, sign off, measure at tt and ss.

The column has what the domino column has: 64 kit latches (storage, written through din/wwl),
one sg13g2_buf_4 select driver per word, and the users' read logic on nand4/nor4/or4.
The build (synthesis, equivalence, ORFS, DRC, LVS, extraction) and the measurement at each corner
are flow targets (build/static_ref/build.json, study_tt.json, study_ss.json), made once by
`make checks` beside the other steps. Everything goes to build/static_ref/.
"""
from __future__ import annotations

import math
import pytest
from conftest import target

from keeperbench import static_ref


def _positive(x) -> bool:
    return isinstance(x, float) and math.isfinite(x) and x > 0


def test_static_ref_build_signoff_and_measure():
    b = target("build/static_ref/build.json")

    # Only the allowed cells, before and after place and route: the read logic on the users'
    # three cells, one latch and one select driver per word; proven equal to the RTL.
    for counts in (b["synth_cells"], b["routed_cells"]):
        assert set(counts) <= set(static_ref.ALLOWED)
        assert counts[static_ref.LATCH] == static_ref.WORDS
        assert counts[static_ref.DRIVER] == static_ref.WORDS
        assert sum(n for m, n in counts.items() if m in static_ref.LOGIC) > 0
    assert b["equivalence_proven"] is True
    assert b["equivalence_synth"] == {"equiv_passes": True, "sat_miter": True}
    assert b["equivalence_routed"] == {"equiv_passes": True, "sat_miter": True}

    # Kit KLayout DRC (no density) and LVS of the merged GDS.
    assert b["drc_errors"] == 0
    assert b["lvs_match"] is True

    # Core big enough for the kit PDN; the cells sit inside it; the split adds up.
    a = b["area"]
    cw, ch = a["core_um"]
    assert cw >= 100 and ch >= 100
    assert 0 < a["cell_area_um2"] < a["core_area_um2"] < a["block_area_um2"]
    assert sum(a["cell_area_split_um2"].values()) == pytest.approx(a["cell_area_um2"], rel=1e-6)
    assert a["cell_area_without_storage_um2"] == pytest.approx(
        a["cell_area_um2"] - a["cell_area_split_um2"]["storage"], rel=1e-6)

    # both corners: the flow's targets (static_ref.measure)
    results = {cn: target(f"build/static_ref/study_{cn}.json") for cn in ("tt", "ss")}

    for name, r in results.items():
        vdd = r["vdd_V"]
        for k in ("delay_sel_to_q_rise_s", "delay_sel_to_q_fall_s", "delay_driver_rise_s",
                  "delay_drvout_to_q_rise_s", "energy_per_read_J", "leakage_25C_W", "leakage_125C_W",
                  "leakage_hold1_25C_W", "leakage_hold1_125C_W"):
            assert _positive(r[k]), (name, k)
        # from the driver's input = through the driver + from its output (same 50 % crossings)
        assert r["delay_sel_to_q_rise_s"] == pytest.approx(
            r["delay_driver_rise_s"] + r["delay_drvout_to_q_rise_s"], rel=1e-3), name
        assert r["delay_sel_to_q_rise_s"] < static_ref.PERIOD / 2, name   # inside the select's half cycle
        for hold in ("", "hold1_"):
            assert r[f"leakage_{hold}125C_W"] > r[f"leakage_{hold}25C_W"], (name, hold)
        # the write path on the extracted block: 1 written and read back, then 0
        w = r["write_check"]
        assert w["d_after_w1"] > 0.9 * vdd and w["q_after_w1"] > 0.9 * vdd, (name, w)
        assert w["d_after_w0"] < 0.1 * vdd and w["q_after_w0"] < 0.1 * vdd, (name, w)
        # OpenSTA with the same parasitics agrees with ngspice to within 25 %.
        assert abs(r["sta_vs_spice_rise"]) < 0.25, (name, r["sta_vs_spice_rise"])

    # The slow corner is slower.
    assert results["ss"]["delay_sel_to_q_rise_s"] > results["tt"]["delay_sel_to_q_rise_s"]
