* einv balance: {dut}, tt, 25 C, 1.8 V, input slew 122.474 ps, load 15.7621 fF on Z

* SLEW AND LOAD
* The middle index point of the Z timing tables of sky130_fd_sc_hd__einvp_4 in
* sky130_fd_sc_hd__tt_025C_1v80.lib: index_1 0.1224740 ns (20 to 80 %), index_2 0.0157621 pF.
* adsel.balance reads these two lines and fails when they leave hd's middle point.
.param slew = 122.474p
.param load = 15.7621f
.param vdd = 1.8
* straight ramp, so 0 to 100 % takes slew / 0.6
.param ramp = 'slew / 0.6'

* MODELS AND CELL
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4

* SUPPLIES AND ENABLE
vvpwr vpwr 0 'vdd'
vvpb vpb 0 'vdd'
vvgnd vgnd 0 0
vvnb vnb 0 0
venable enable 0 '{enable}'

* A RISES AT 1 NS, FALLS AT 3.2 NS
va a 0 pulse(0 'vdd' 1n 'ramp' 'ramp' 2n 10n)
xdut a enable vgnd vnb vpb vpwr z {dut}
cload z 0 'load'

.control
set num_threads=1
tran 1p 5n
* 0.9 V is half of vdd: control-block measures do not read .param
meas tran fall_s trig v(a) val=0.9 rise=1 targ v(z) val=0.9 fall=1
meas tran rise_s trig v(a) val=0.9 fall=1 targ v(z) val=0.9 rise=1
let fall_ps = fall_s * 1e12
let rise_ps = rise_s * 1e12
print rise_ps fall_ps
.endc
.end
