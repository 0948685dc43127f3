# Yosys synthesis of the static reference column: read logic onto sg13g2_nand4_1 / nor4_1 /
# or4_1 only, storage onto sg13g2_dlhq_1, the instantiated sg13g2_buf_4 select drivers kept.
# The proof that the result equals the RTL is equiv.tcl (run on this netlist and on the routed one).
# Run: SR_SRC=<this folder> SR_OUT=<build folder> SR_LIB=<kit tt liberty> yosys -c synth.tcl
yosys -import
set src $::env(SR_SRC)
set out $::env(SR_OUT)
set lib $::env(SR_LIB)

# ---- synthesis --------------------------------------------------------------------------------
read_liberty -lib $lib
read_verilog $src/column.v
hierarchy -check -top static_ref_column
synth -flatten -top static_ref_column
# ABC maps onto the genlib: the three allowed cells, each also listed with tied inputs as
# 2- and 3-input pseudo gates (ABC refuses a library without them).
# Script: structural choices + the classic genlib mapper (yosys' default script uses &nf, which
# segfaults on this genlib in the installed ABC).
abc -genlib $src/cells.genlib -script {+strash;dch;map}
opt_clean -purge
# Pseudo gates -> the real 4-input cells with duplicated pins; the latches -> sg13g2_dlhq_1.
techmap -map $src/map_cells.v
# Plain instance names for the drivers (drv_<i>): generate-block names (word[i].drv) are
# escaped three different ways by Verilog, CDL and SPEF. (The latches get plain _N_ names.)
yosys cd static_ref_column
for {set i 0} {$i < 64} {incr i} {
  yosys rename "word\[$i\].drv" drv_$i
}
yosys cd ..
opt_clean -purge
hierarchy -check -top static_ref_column
# Only the allowed cells may remain: 64 latches, 64 drivers, and the read logic.
select -assert-none t:* t:sg13g2_nand4_1 t:sg13g2_nor4_1 t:sg13g2_or4_1 t:sg13g2_dlhq_1 t:sg13g2_buf_4 %u %u %u %u %d
select -assert-count 64 t:sg13g2_dlhq_1
select -assert-count 64 t:sg13g2_buf_4
tee -o $out/synth_stat.txt stat
write_verilog -noattr -noexpr $out/column_mapped.v
