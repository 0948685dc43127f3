# PRE_FLOORPLAN_TCL of the static reference tag comparator: every sg13g2 logic cell except
# sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_nand4_1, sg13g2_nor4_1 and sg13g2_or4_1 is dont_use.
# Fillers and decaps stay usable. sg13g2_buf_1 is left usable only because OpenROAD's
# repair_timing/repair_design stop with RSZ-0022 (no buffers found) otherwise; the build checks
# that the routed netlist holds none (keeperbench.static_tag).
# config.mk also reads the names below into DONT_USE_CELLS (one name a line, keep this layout).
set st_dont_use {
  sg13g2_a21o_1
  sg13g2_a21o_2
  sg13g2_a21oi_1
  sg13g2_a21oi_2
  sg13g2_a221oi_1
  sg13g2_a22oi_1
  sg13g2_and2_1
  sg13g2_and2_2
  sg13g2_and3_1
  sg13g2_and3_2
  sg13g2_and4_1
  sg13g2_and4_2
  sg13g2_buf_16
  sg13g2_buf_2
  sg13g2_buf_4
  sg13g2_buf_8
  sg13g2_dfrbp_1
  sg13g2_dfrbp_2
  sg13g2_dfrbpq_1
  sg13g2_dfrbpq_2
  sg13g2_dlhq_1
  sg13g2_dlhr_1
  sg13g2_dlhrq_1
  sg13g2_dllr_1
  sg13g2_dllrq_1
  sg13g2_dlygate4sd1_1
  sg13g2_dlygate4sd2_1
  sg13g2_dlygate4sd3_1
  sg13g2_ebufn_2
  sg13g2_ebufn_4
  sg13g2_ebufn_8
  sg13g2_einvn_2
  sg13g2_einvn_4
  sg13g2_einvn_8
  sg13g2_inv_1
  sg13g2_inv_16
  sg13g2_inv_2
  sg13g2_inv_4
  sg13g2_inv_8
  sg13g2_lgcp_1
  sg13g2_mux2_1
  sg13g2_mux2_2
  sg13g2_mux4_1
  sg13g2_nand2_1
  sg13g2_nand2_2
  sg13g2_nand2b_1
  sg13g2_nand2b_2
  sg13g2_nand3_1
  sg13g2_nand3b_1
  sg13g2_nor2_1
  sg13g2_nor2_2
  sg13g2_nor2b_1
  sg13g2_nor2b_2
  sg13g2_nor3_1
  sg13g2_nor3_2
  sg13g2_nor4_2
  sg13g2_o21ai_1
  sg13g2_or2_1
  sg13g2_or2_2
  sg13g2_or3_1
  sg13g2_or3_2
  sg13g2_or4_2
  sg13g2_sdfbbp_1
  sg13g2_sdfrbp_1
  sg13g2_sdfrbp_2
  sg13g2_sdfrbpq_1
  sg13g2_sdfrbpq_2
  sg13g2_sighold
  sg13g2_slgcp_1
  sg13g2_tiehi
  sg13g2_tielo
}
set_dont_use $st_dont_use
