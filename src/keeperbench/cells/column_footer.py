"""column_footer: 64 x 1 read-port column in diode-footer domino (cdl/column_footer.cdl).
Four lbl_footer blocks on the read-ground bit cell (its wider pitch), two gbl_merge, 128
rs_driver, okb_clkbuf_4; see cells/column.py."""
from keeperbench.cells import column, lbl_footer
from keeperbench.rules import slice_rg_view

NAME = "column_footer"
CDL = "column_footer.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME, block_sizes=None, merge_sizes=None):
    return column.create_column(r, lbl_footer, name, template=slice_rg_view,
                                block_sizes=block_sizes, merge_sizes=merge_sizes)


# `keeperbench size column_footer`: the head's speed knobs swept on drawn and extracted layout, one
# at a time around the chosen point (the generators' defaults): the output inverter's PMOS and
# NMOS, the footer's finger width (diode and each evaluate-switch finger), and the precharge band
# (precharge and keeper, one width; 0.30 and 0.45 leave Q high at the end of precharge at ss:
# the slow column clock lets RS fall late). The head's height follows them (the rule file's
# head_footer numbers are moved by the same amounts for the point). The shared periphery (merge,
# bit cell, drivers, clock buffer) is as column_footless's sizing left it ([gbl_merge], [rows]).
# The keeper is the longest that fits the band (0.60/1.60); UNA does not bind. The inverter's
# NMOS is at the narrowest contacted Activ (0.30).
# Area: no point can meet the 15 % budget over SWEEP_REF_AREA: the read-ground bit cell's pitch
# (6.03 um against 5.01, set by its four cut NMOS chains: bitcell_rg.needed_pitch) puts the 64 rows
# alone at 1274 um2 and the column with the first-drawn head (1.0/0.5 inverter, 0.5 um footer,
# 4.37 um high) at 1557 um2; the sweep therefore reports no "best" and the chosen point is the
# base (see cdl/lbl_footer.cdl for why).
SWEEP = {
    "head_wp_inv": [3.0, 4.0, 5.0],
    "head_wn_inv": [0.30, 0.50],
    "w_foot": [0.50, 1.00, 1.50],
    "wp_pre": [0.45, 0.60],
}
SWEEP_REF_AREA = column.REF_CORE_AREA   # the 15 % budget's base
SWEEP_BASE = {"head_wp_inv": 4.0, "head_wn_inv": 0.30, "w_foot": 1.00, "wp_pre": 0.60}


def sweep_point(r, p: dict):
    """(rules, layout kwargs) of one sweep point: head_footer's NWell edge moves with the PMOS, its
    height with the PMOS and the NMOS band (the wider of the inverter NMOS and the footer)."""
    from dataclasses import replace
    from keeperbench import rules as rl
    base = SWEEP_BASE
    dp = p["head_wp_inv"] - base["head_wp_inv"] + p["wp_pre"] - base["wp_pre"]   # bands B and A
    dn = max(p["head_wn_inv"], p["w_foot"]) - max(base["head_wn_inv"], base["w_foot"])
    hf = r["head_footer"]
    rp = rl.override(r, {"head_footer.height": round(hf["height"] + dp + dn, 3),
                         "head_footer.nwell_y": round(hf["nwell_y"] + dp, 3)})
    bs = replace(lbl_footer.Sizes(), wp_inv=p["head_wp_inv"], wn_inv=p["head_wn_inv"], w_foot=p["w_foot"],
                 wp_pre=p["wp_pre"])
    return rp, {"block_sizes": bs}


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
