* tag_cycle: a 20-bit (N-bit) tag comparator under clock, search-line / tag and stored-bit sources,
* written by keeperbench.tagbench (the timing conventions are documented there).
* Placeholders: $$include $$netlist $$inst $$sources $$ic $$meas $$tstop $$tstep $$cload
$include
$netlist
Vvdd vpwr 0 {vdd}
Vvss vgnd 0 0
Cload match 0 $cload
$sources
$inst
$ic
.tran $tstep $tstop
$meas
