.subckt isetta_sampler clk da1 da2 da3 da4 da5 da6 da7 db1 db2 db3 db4 db5 db6 db7 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd vss

* RING A PHASES
xflopa1 clk da1 vss vss vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xflopa2 clk da2 vss vss vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xflopa3 clk da3 vss vss vdd vdd qa3 sky130_fd_sc_hd__dfxtp_1
xflopa4 clk da4 vss vss vdd vdd qa4 sky130_fd_sc_hd__dfxtp_1
xflopa5 clk da5 vss vss vdd vdd qa5 sky130_fd_sc_hd__dfxtp_1
xflopa6 clk da6 vss vss vdd vdd qa6 sky130_fd_sc_hd__dfxtp_1
xflopa7 clk da7 vss vss vdd vdd qa7 sky130_fd_sc_hd__dfxtp_1

* RING B PHASES
xflopb1 clk db1 vss vss vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xflopb2 clk db2 vss vss vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
xflopb3 clk db3 vss vss vdd vdd qb3 sky130_fd_sc_hd__dfxtp_1
xflopb4 clk db4 vss vss vdd vdd qb4 sky130_fd_sc_hd__dfxtp_1
xflopb5 clk db5 vss vss vdd vdd qb5 sky130_fd_sc_hd__dfxtp_1
xflopb6 clk db6 vss vss vdd vdd qb6 sky130_fd_sc_hd__dfxtp_1
xflopb7 clk db7 vss vss vdd vdd qb7 sky130_fd_sc_hd__dfxtp_1

.ends
