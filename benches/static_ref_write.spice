* Static reference read column: the write path on the routed, extracted netlist.
* Every word starts at 0 (initial condition). Word $sel is written 1 (din high while wwl[$sel]
* is high), read back (sel[$sel] high), written 0 (din low), read back; every other input at 0 V.
* Load $cload F on q.
.include '$cells'
.include '$column'
* Supply node is vpwr: a node named like the .param vdd is mangled on X lines by numparam.
Vvdd vpwr 0 {vdd}
X1 $ports vpwr 0 static_ref_column
$sources
Cload q 0 $cload
$ic
.tran $tstep $tstop 0 $maxstep
$measures
