* balance: {dut}, tt, 25 C, 1.8 V, input slew {slew} ps, load {load} fF on {output}

* SLEW AND LOAD
* adsel.balance fills both from the middle index point of the hd neighbour's output timing tables
* in sky130_fd_sc_hd__tt_025C_1v80.lib: slew from index_1 (20 to 80 %), load from index_2.
.param slew = {slew}p
.param load = {load}f
.param vdd = 1.8

* MODELS AND CELL
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4

* SUPPLIES
vvpwr vpwr 0 'vdd'
vvpb vpb 0 'vdd'
vvgnd vgnd 0 0
vvnb vnb 0 0

* INPUTS, ONE WINDOW A CASE
* Straight ramps of slew / 0.6 from 0 to 100 %, written out by adsel.balance.
{sources}
xdut {nodes} {dut}
cload {output} 0 'load'

.control
set num_threads=1
tran 1p {stop}
{measures}
.endc
.end
