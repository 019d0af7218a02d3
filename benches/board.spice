* Board around Dapwing: the supply connection, the radio's control buffers and reference source
.include spice/dapwing_lna.spice

* supply connection from the regulator to the board's VDD at the die
lvdd_wire supply vdd_wire 1n
rvdd_wire vdd_wire vdd 0.2

* EN, HG and LIN from the radio's logic
xen_buffer en_in 0 0 supply supply en sky130_fd_sc_hd__buf_2
xhg_buffer hg_in 0 0 supply supply hg sky130_fd_sc_hd__buf_2
xlin_buffer lin_in 0 0 supply supply lin sky130_fd_sc_hd__buf_2

* 50 uA reference, ramping with the supply and switched by v(iref_on)
biref supply iref i = 50u * max(0, min(1, v(supply)/{vdd})) * v(iref_on)
