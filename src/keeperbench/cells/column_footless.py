"""column_footless: 64 x 1 read-port column in standard footless domino (cdl/column_footless.cdl).
Four lbl_footless blocks, two gbl_merge, 128 rs_driver, okb_clkbuf_4; see cells/column.py."""
from keeperbench.cells import column, lbl_footless

NAME = "column_footless"
CDL = "column_footless.cdl"


driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME, block_sizes=None, merge_sizes=None):
    return column.create_column(r, lbl_footless, name, block_sizes=block_sizes, merge_sizes=merge_sizes)


# `keeperbench size column_footless`: the speed knobs swept on drawn and extracted layout. Each
# point re-draws the column: the head's output inverter (its height follows the PMOS: the rule
# file's head_footless numbers are set from it for the point), the merge's pull-downs and output
# PMOS (likewise gbl_merge's), and the bit cell's NMOS band (the read stack). The defaults of the
# generators are the chosen point.
SWEEP = {
    "bitcell_wn": [0.40, 0.60],
    "head_wp_inv": [2.0, 3.0, 4.0, 5.0],
    "head_wn_inv": [0.30, 0.50],
    "merge": [(1.20, 2.00), (1.60, 2.50)],
}
SWEEP_REF_AREA = column.REF_CORE_AREA   # the 15 % budget's base
SWEEP_BASE = {                   # the centre of the one-knob-at-a-time exploration
    "bitcell_wn": 0.60, "head_wp_inv": 4.0, "head_wn_inv": 0.30, "merge": (1.60, 2.50)}


def sweep_point(r, p: dict):
    """(rules, layout kwargs) of one sweep point: the rule-file numbers that follow the sizes are
    moved by the same amounts as the devices (the bands stack in y), from the drawn defaults (the
    rule file and the generators' Sizes hold the chosen point; SWEEP_BASE is the sweep's centre)."""
    from dataclasses import replace
    from keeperbench import rules as rl
    from keeperbench.cells import gbl_merge
    n0, n1 = r["rows"]["nmos"]
    m = gbl_merge.Sizes()
    base = {"bitcell_wn": round(n1 - n0, 3), "head_wp_inv": lbl_footless.Sizes().wp_inv,
            "merge": (m.wn_pd, m.wp_inv)}
    d = {
        "rows.nmos": [0.66, 0.66 + p["bitcell_wn"]],
        "rows.pmos": [r["rows"]["pmos"][0] + p["bitcell_wn"] - base["bitcell_wn"],
                      r["rows"]["pmos"][1] + p["bitcell_wn"] - base["bitcell_wn"]],
        "wells.nwell_y": r["wells"]["nwell_y"] + p["bitcell_wn"] - base["bitcell_wn"],
        "wells.psd_y": r["wells"]["psd_y"] + p["bitcell_wn"] - base["bitcell_wn"],
        "slice.height": r.height + p["bitcell_wn"] - base["bitcell_wn"],
        "rails.vdd_y": r.height + p["bitcell_wn"] - base["bitcell_wn"],
        "taps.ntap_y": r.height + p["bitcell_wn"] - base["bitcell_wn"],
        "head_footless.height": r["head_footless"]["height"] + p["head_wp_inv"] - base["head_wp_inv"],
        "head_footless.nwell_y": r["head_footless"]["nwell_y"] + p["head_wp_inv"] - base["head_wp_inv"],
    }
    dm = max(p["merge"][0] - base["merge"][0], 0) + max(p["merge"][1] - base["merge"][1], 0)
    dn = p["merge"][1] - base["merge"][1]
    d.update({"gbl_merge.height": r["gbl_merge"]["height"] + dm,
              "gbl_merge.nwell_y": r["gbl_merge"]["nwell_y"] + dn,
              "column.merge_in_y": r["column"]["merge_in_y"] + dm})
    rp = rl.override(r, d)
    bs = replace(lbl_footless.Sizes(), wp_inv=p["head_wp_inv"], wn_inv=p["head_wn_inv"])
    ms = replace(gbl_merge.Sizes(), wn_pd=p["merge"][0], wp_inv=p["merge"][1])
    return rp, {"block_sizes": bs, "merge_sizes": ms}


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
