* Static reference read column: standby leakage, every word holding $hold.
* Netlist: $what. Storage by initial condition on every latch (the DC state that holds it,
* no write transient left to settle); every input (sel, wwl, din) at 0 V; currents read at $tstop s.
.include '$cells'
.include '$column'
* Supply node is vpwr: a node named like the .param vdd is mangled on X lines by numparam.
Vvdd vpwr 0 {vdd}
X1 $ports vpwr 0 static_ref_column
$sources
$ic
* Power delivered by every source (-sum v*i) and the summed magnitude of the input-source
* currents (gate and junction leakage that flows out through the input drivers).
Bptot ptot 0 V=$power_expr
Biin iin 0 V=$iin_expr
.tran $tstep $tstop
.meas tran i_vdd FIND par('-i(vvdd)') AT=$tstop
.meas tran i_inputs FIND v(iin) AT=$tstop
.meas tran p_leak FIND v(ptot) AT=$tstop
.meas tran d_held FIND v($d_node) AT=$tstop
