* clkbuf_cycle: the clock buffer's own energy per clock cycle, no load on its output (what a word
* of columns shares: each column's precharge load is its own). Two cycles; the second is measured.
* Energy: the supply's, plus the input's charge times vdd (what the stage driving it would draw).
* Placeholders: netlist inst vdd tcyc tr
$netlist
.param tcyc=$tcyc tr=$tr
Vvdd vpwr 0 {vdd}
Vvss vgnd 0 0
Vin a 0 pulse(0 $vdd '0.25*tcyc' tr tr '0.5*tcyc-tr' tcyc)
$inst
Bqin qin 0 V='max(-i(Vin), 0)'
.tran 2p '2*tcyc'
.meas tran e_vdd integ par('-v(vpwr)*i(Vvdd)') from=tcyc to='2*tcyc'
.meas tran q_in integ v(qin) from=tcyc to='2*tcyc'
