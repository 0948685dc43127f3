# Formal proof that a gate netlist of the static reference tag comparator equals tag.v
# (combinational: yosys equiv_make / equiv_simple; cell functions from the kit Liberty).
# Run: ST_SRC=<this folder> ST_GATE=<netlist.v> ST_OUT=<report prefix> ST_LIB=<kit liberty> ST_N=<bits> yosys -c equiv.tcl
yosys -import
read_liberty -ignore_miss_func $::env(ST_LIB)
read_verilog $::env(ST_SRC)/tag.v
chparam -set N $::env(ST_N) static_tag
yosys rename static_tag gold
read_verilog $::env(ST_GATE)
yosys rename static_tag gate
# no hierarchy pass before the flatten: it would drop the unused Liberty cell models (and gate)
yosys proc
flatten
splitnets -ports -format {[]}
opt_clean
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -undef
tee -o $::env(ST_OUT)_equiv_status.txt equiv_status -assert
