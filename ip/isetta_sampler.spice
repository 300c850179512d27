.subckt isetta_sampler clk da1 da2 da3 da4 da5 da6 da7 db1 db2 db3 db4 db5 db6 db7 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 vdd vss

* BANK SELECT
* Two banks take alternate clock edges, so that each holds a sample for two periods and the logic
* needs no register of its own for the previous sample. sel changes just after each rising edge,
* while clk is high, so neither bank clock can glitch.
xsel clk sel_n vss vss vdd vdd sel sky130_fd_sc_hd__dfxtp_1
xseln sel vss vss vdd vdd sel_n sky130_fd_sc_hd__inv_1

* BANK CLOCKS
* Each is low only in the half period before its own edge. Size 4 gives a 0.43 ns rise at ss,
* -40 C into 14 clock pins and the wire, about as sharp as the gated clock itself.
xclkeven clk sel vss vss vdd vdd clk_even sky130_fd_sc_hd__or2_4
xclkodd clk sel_n vss vss vdd vdd clk_odd sky130_fd_sc_hd__or2_4
* about 150 um of wire along each bank
cclkeven clk_even vss 30f
cclkodd clk_odd vss 30f

* EVEN BANK, RING A
xflopqa1 clk_even da1 vss vss vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xflopqa2 clk_even da2 vss vss vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xflopqa3 clk_even da3 vss vss vdd vdd qa3 sky130_fd_sc_hd__dfxtp_1
xflopqa4 clk_even da4 vss vss vdd vdd qa4 sky130_fd_sc_hd__dfxtp_1
xflopqa5 clk_even da5 vss vss vdd vdd qa5 sky130_fd_sc_hd__dfxtp_1
xflopqa6 clk_even da6 vss vss vdd vdd qa6 sky130_fd_sc_hd__dfxtp_1
xflopqa7 clk_even da7 vss vss vdd vdd qa7 sky130_fd_sc_hd__dfxtp_1

* EVEN BANK, RING B
xflopqb1 clk_even db1 vss vss vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xflopqb2 clk_even db2 vss vss vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
xflopqb3 clk_even db3 vss vss vdd vdd qb3 sky130_fd_sc_hd__dfxtp_1
xflopqb4 clk_even db4 vss vss vdd vdd qb4 sky130_fd_sc_hd__dfxtp_1
xflopqb5 clk_even db5 vss vss vdd vdd qb5 sky130_fd_sc_hd__dfxtp_1
xflopqb6 clk_even db6 vss vss vdd vdd qb6 sky130_fd_sc_hd__dfxtp_1
xflopqb7 clk_even db7 vss vss vdd vdd qb7 sky130_fd_sc_hd__dfxtp_1

* ODD BANK, RING A
xflopoa1 clk_odd da1 vss vss vdd vdd oa1 sky130_fd_sc_hd__dfxtp_1
xflopoa2 clk_odd da2 vss vss vdd vdd oa2 sky130_fd_sc_hd__dfxtp_1
xflopoa3 clk_odd da3 vss vss vdd vdd oa3 sky130_fd_sc_hd__dfxtp_1
xflopoa4 clk_odd da4 vss vss vdd vdd oa4 sky130_fd_sc_hd__dfxtp_1
xflopoa5 clk_odd da5 vss vss vdd vdd oa5 sky130_fd_sc_hd__dfxtp_1
xflopoa6 clk_odd da6 vss vss vdd vdd oa6 sky130_fd_sc_hd__dfxtp_1
xflopoa7 clk_odd da7 vss vss vdd vdd oa7 sky130_fd_sc_hd__dfxtp_1

* ODD BANK, RING B
xflopob1 clk_odd db1 vss vss vdd vdd ob1 sky130_fd_sc_hd__dfxtp_1
xflopob2 clk_odd db2 vss vss vdd vdd ob2 sky130_fd_sc_hd__dfxtp_1
xflopob3 clk_odd db3 vss vss vdd vdd ob3 sky130_fd_sc_hd__dfxtp_1
xflopob4 clk_odd db4 vss vss vdd vdd ob4 sky130_fd_sc_hd__dfxtp_1
xflopob5 clk_odd db5 vss vss vdd vdd ob5 sky130_fd_sc_hd__dfxtp_1
xflopob6 clk_odd db6 vss vss vdd vdd ob6 sky130_fd_sc_hd__dfxtp_1
xflopob7 clk_odd db7 vss vss vdd vdd ob7 sky130_fd_sc_hd__dfxtp_1

.ends
