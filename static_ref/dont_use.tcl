# PRE_FLOORPLAN_TCL of the static reference column: every sg13g2 logic cell except
# sg13g2_nand4_1, sg13g2_nor4_1 and sg13g2_or4_1 (read logic), sg13g2_dlhq_1 (storage) and
# sg13g2_buf_4 (the word-line drivers) is dont_use. Fillers and decaps stay usable.
# sg13g2_buf_1 is left usable only because OpenROAD's repair_timing/repair_design stop with
# RSZ-0022 (no buffers found) otherwise; build() checks that the routed netlist holds no buffer.
# config.mk also reads the names below into DONT_USE_CELLS (one name a line, keep this layout).
set sr_dont_use {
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
  sg13g2_buf_8
  sg13g2_dfrbp_1
  sg13g2_dfrbp_2
  sg13g2_dfrbpq_1
  sg13g2_dfrbpq_2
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
  sg13g2_xnor2_1
  sg13g2_xor2_1
}
set_dont_use $sr_dont_use

# The 64 latches and 64 select drivers are placed as synthesised: dont_touch keeps the
# resizer and remove_buffers from deleting, resizing or cloning them (the drivers are
# buffers on purpose, sized for a word line, not for this one-column load). global_connect
# leaves dont_touch instances alone, so their supply pins are tied first (as pdn.tcl would).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact {sg13g2_buf_4 sg13g2_dlhq_1} [[$inst getMaster] getName]] >= 0} {
    $inst setDoNotTouch 1
  }
}
