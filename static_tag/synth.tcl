# Yosys synthesis of the static reference tag comparator: only sg13g2_xor2_1 / xnor2_1 /
# nand4_1 / nor4_1 / or4_1. Proven equal to tag.v by equiv.tcl (here and after routing).
# Run: ST_SRC=<this folder> ST_OUT=<build folder> ST_LIB=<kit tt liberty> ST_N=<bits> yosys -c synth.tcl
yosys -import
set src $::env(ST_SRC)
set out $::env(ST_OUT)
set lib $::env(ST_LIB)
set n   $::env(ST_N)

read_liberty -lib $lib
read_verilog $src/tag.v
chparam -set N $n static_tag
hierarchy -check -top static_tag
# -noabc: yosys' own ABC pass would first break the XNORs into AND/OR logic, which the genlib
# mapper then rebuilt partly from NAND pseudo-gates (6 levels; MATCH rose in 889 ps at tt); left
# whole, every bit maps onto an xor2/xnor2 cell and the tree is 4 levels deep.
synth -flatten -noabc -top static_tag
# the classic genlib mapper (yosys' default &nf script segfaults on such a genlib in the installed ABC)
abc -genlib $src/cells.genlib -script {+strash;dch;map}
opt_clean -purge
techmap -map $src/map_cells.v
opt_clean -purge
hierarchy -check -top static_tag
select -assert-none t:* t:sg13g2_xor2_1 t:sg13g2_xnor2_1 t:sg13g2_nand4_1 t:sg13g2_nor4_1 t:sg13g2_or4_1 %u %u %u %u %d
tee -o $out/synth_stat.txt stat
write_verilog -noattr -noexpr $out/tag_mapped.v
