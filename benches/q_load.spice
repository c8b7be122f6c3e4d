* load of one q pin: a fabric buffer, 20 fF of fabric routing, and the march controller's compare gate with its route
.subckt rgs_q_load Q VDD
xbuffer Q 0 0 VDD VDD buffered sky130_fd_sc_hd__buf_2
xcompare Q 0 0 VDD VDD compared sky130_fd_sc_hd__inv_1
crouting Q 0 40f
.ends rgs_q_load
