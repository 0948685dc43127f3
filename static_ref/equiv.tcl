# Formal proof that a gate netlist of the static reference column equals the RTL (column.v).
# Cell behaviour comes from the kit Liberty 'function' and 'latch' groups (read_liberty without -lib).
# Run: SR_SRC=<this folder> SR_GATE=<netlist.v> SR_OUT=<report prefix> SR_LIB=<kit liberty> yosys -c equiv.tcl
# Two independent proofs; either failing makes yosys exit non-zero.
# The block holds state (one latch per word, d[i]): both designs name it d[i] (the RTL's reg,
# the latches' Q net in the netlist), which is the state correspondence both proofs rely on.
# async2sync models each latch as a mux (transparent while its enable is high) in front of a
# register of the previous value, which the SAT engine can reason about.
yosys -import
set src  $::env(SR_SRC)
set gate $::env(SR_GATE)
set out  $::env(SR_OUT)
set lib  $::env(SR_LIB)

proc load_pair {src gate lib} {
  design -reset
  read_liberty -ignore_miss_func $lib
  read_verilog $src/column.v
  yosys rename static_ref_column gold
  read_verilog $gate
  yosys rename static_ref_column gate
  hierarchy -check
  yosys proc
  flatten
  # one wire per bit, named d[i] alike in the RTL (a bus) and the routed netlist (escaped nets)
  splitnets -ports -format {[]}
  opt_clean
  async2sync
  # every word's stored bit must exist by that name in both designs
  select -assert-count 64 gold/w:d\[*\]
  select -assert-count 64 gate/w:d\[*\]
}

# (1) equiv_make / equiv_simple / equiv_induct: every matched signal pair (q and the 64 stored
# bits) proven, the stored bits by induction over the read/write cycles
load_pair $src $gate $lib
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -undef
equiv_induct -undef
tee -o ${out}_equiv_status.txt equiv_status -assert

# (2) SAT on a miter of the two designs with the stored bits exposed as outputs: from equal
# (zero) contents no input sequence tells them apart, and by induction none from any equal state
load_pair $src $gate $lib
expose -shared w:d\[*\]
miter -equiv -flatten -make_assert -ignore_gold_x gold gate miter
hierarchy -top miter
tee -o ${out}_sat.txt sat -verify -prove-asserts -tempinduct -set-init-zero -seq 1 miter
