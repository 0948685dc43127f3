* Static reference read column (routed, OpenRCX parasitics, $what): read-cycle transient.
* Storage by initial condition on every latch (word $sel holds $dsel, every other word 0), as the
* domino column's bench sets its bit cells. sel[$sel] (the input of the word's select driver)
* rises at each cycle start and falls at half cycle (period $period s, linear 0-100 % ramps of
* $ramp s); every other sel, every wwl and din are held at 0 V.
* Load $cload F on q. Measurements are taken in read cycle $cycle (steady state).
.include '$cells'
.include '$column'
* Supply node is vpwr: a node named like the .param vdd is mangled on X lines by numparam.
Vvdd vpwr 0 {vdd}
X1 $ports vpwr 0 static_ref_column
$sources
Cload q 0 $cload
$ic
* Power delivered by every source (VDD and all 129 inputs): -sum v*i.
Bptot ptot 0 V=$power_expr
* Current the input sources deliver (positive part only): an ideal ramp source takes back on
* the falling edge what it gave on the rising one, a CMOS driver draws VDD*Q and returns nothing.
Bqin qin 0 V=$qin_expr
.tran $tstep $tstop 0 $maxstep
$measures
.meas tran e_cycle INTEG v(ptot) FROM=$t0 TO=$t1
.meas tran q_inputs INTEG v(qin) FROM=$t0 TO=$t1
.meas tran e_vdd_only INTEG par('-v(vpwr)*i(vvdd)') FROM=$t0 TO=$t1
