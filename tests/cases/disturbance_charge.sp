* source disturbance, second way: the capacitances that share charge at S's sharp rising edge

* The method check's mux2i_2 with A0 low and A1 high, twice: S held low, where the meter sees A1's own
* net, and S held high, where it sees A1 joined to Y and its load. The supplies are ideal, so at AC the
* two copies are apart and each meter moves its own copy alone. At 1 GHz the gate's on-resistance
* hides none of Y's capacitance, and the imaginary part leaves out buf_1's output conductance.
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* S LOW
xlow_a0 vgnd vgnd vgnd vpwr vpwr low_a0 sky130_fd_sc_hd__buf_1
xlow_a1 vpwr vgnd vgnd vpwr vpwr low_a1 sky130_fd_sc_hd__buf_1
xlow low_a0 low_a1 vgnd vgnd vgnd vpwr vpwr low_y adsel_sc_dh__mux2i_2
clow_y low_y 0 7.3499f
ilow 0 low_a1 dc 0 ac 1

* S HIGH
xhigh_a0 vgnd vgnd vgnd vpwr vpwr high_a0 sky130_fd_sc_hd__buf_1
xhigh_a1 vpwr vgnd vgnd vpwr vpwr high_a1 sky130_fd_sc_hd__buf_1
xhigh high_a0 high_a1 vpwr vgnd vgnd vpwr vpwr high_y adsel_sc_dh__mux2i_2
chigh_y high_y 0 7.3499f
ihigh 0 high_a1 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1g 1g
let c_pin_ff = real(1e15 * imag(1 / v(low_a1)) / (2 * pi * frequency))
let c_joined_ff = real(1e15 * imag(1 / v(high_a1)) / (2 * pi * frequency))
print c_pin_ff
print c_joined_ff
.endc
.end
