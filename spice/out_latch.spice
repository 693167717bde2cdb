* ormsense output latch and pin buffer, sky130_fd_sc_hd cells

.subckt out_latch bl blb ole q dout VDD VSS

* line receivers
* One inverter on each line keeps the loads equal. The blb side gives the
* data in bl polarity, and the bl side carries a matched dummy latch so both
* inverters also see the same output load.
xrb blb VSS VSS VDD VDD data sky130_fd_sc_hd__inv_1
xrt bl VSS VSS VDD VDD data_n sky130_fd_sc_hd__inv_1

* latch
xlq data ole VSS VSS VDD VDD q sky130_fd_sc_hd__dlxtp_1
xld data_n ole VSS VSS VDD VDD dummy_q sky130_fd_sc_hd__dlxtp_1

* pin buffer
xbo q VSS VSS VDD VDD dout sky130_fd_sc_hd__buf_2
.ends
