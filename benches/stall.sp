isetta stall: each ring stalled by its pin at vdd, the other pin at vss, then released to mid-scale
* SUPPLY AND DRIVE
* Ring B stalls from 600 to 900 ns with inp at vdd, ring A from 1500 to 1800 ns with inn at vdd.
vsup board 0 {vdd}
xpackage board vdd package
.include package.spice
vinp inp_drv 0 PWL(0 0.6 600n 0.6 601n {vdd} 900n {vdd} 901n 0.6 1500n 0.6 1501n 0 1800n 0 1801n 0.6)
vinn inn_drv 0 PWL(0 0.6 600n 0.6 601n 0 900n 0 901n 0.6 1500n 0.6 1501n {vdd} 1800n {vdd} 1801n 0.6)
rinp inp_drv inp 500
rinn inn_drv inn 500
ven en_drv 0 PWL(0 0 20n 0 20.1n {vdd})
ren en_drv en 50
vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_drv clk 50

* CIRCUIT
xtop inp inn clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 gclk en_fdc vdd 0 isetta_top

* LOGIC INPUT LOAD
xloada1 qa1 0 0 vdd vdd loada1 sky130_fd_sc_hd__inv_1
xloada2 qa2 0 0 vdd vdd loada2 sky130_fd_sc_hd__inv_1
xloada3 qa3 0 0 vdd vdd loada3 sky130_fd_sc_hd__inv_1
xloada4 qa4 0 0 vdd vdd loada4 sky130_fd_sc_hd__inv_1
xloada5 qa5 0 0 vdd vdd loada5 sky130_fd_sc_hd__inv_1
xloada6 qa6 0 0 vdd vdd loada6 sky130_fd_sc_hd__inv_1
xloada7 qa7 0 0 vdd vdd loada7 sky130_fd_sc_hd__inv_1
xloadb1 qb1 0 0 vdd vdd loadb1 sky130_fd_sc_hd__inv_1
xloadb2 qb2 0 0 vdd vdd loadb2 sky130_fd_sc_hd__inv_1
xloadb3 qb3 0 0 vdd vdd loadb3 sky130_fd_sc_hd__inv_1
xloadb4 qb4 0 0 vdd vdd loadb4 sky130_fd_sc_hd__inv_1
xloadb5 qb5 0 0 vdd vdd loadb5 sky130_fd_sc_hd__inv_1
xloadb6 qb6 0 0 vdd vdd loadb6 sky130_fd_sc_hd__inv_1
xloadb7 qb7 0 0 vdd vdd loadb7 sky130_fd_sc_hd__inv_1
xloadoa1 oa1 0 0 vdd vdd loadoa1 sky130_fd_sc_hd__inv_1
xloadoa2 oa2 0 0 vdd vdd loadoa2 sky130_fd_sc_hd__inv_1
xloadoa3 oa3 0 0 vdd vdd loadoa3 sky130_fd_sc_hd__inv_1
xloadoa4 oa4 0 0 vdd vdd loadoa4 sky130_fd_sc_hd__inv_1
xloadoa5 oa5 0 0 vdd vdd loadoa5 sky130_fd_sc_hd__inv_1
xloadoa6 oa6 0 0 vdd vdd loadoa6 sky130_fd_sc_hd__inv_1
xloadoa7 oa7 0 0 vdd vdd loadoa7 sky130_fd_sc_hd__inv_1
xloadob1 ob1 0 0 vdd vdd loadob1 sky130_fd_sc_hd__inv_1
xloadob2 ob2 0 0 vdd vdd loadob2 sky130_fd_sc_hd__inv_1
xloadob3 ob3 0 0 vdd vdd loadob3 sky130_fd_sc_hd__inv_1
xloadob4 ob4 0 0 vdd vdd loadob4 sky130_fd_sc_hd__inv_1
xloadob5 ob5 0 0 vdd vdd loadob5 sky130_fd_sc_hd__inv_1
xloadob6 ob6 0 0 vdd vdd loadob6 sky130_fd_sc_hd__inv_1
xloadob7 ob7 0 0 vdd vdd loadob7 sky130_fd_sc_hd__inv_1
cenfdc en_fdc 0 40f

.include ../ip/isetta_top.spice

.save v(en) v(xtop.ra1) v(xtop.ra2) v(xtop.ra3) v(xtop.ra4) v(xtop.ra5) v(xtop.ra6) v(xtop.ra7) v(xtop.rb1) v(xtop.rb2) v(xtop.rb3) v(xtop.rb4) v(xtop.rb5) v(xtop.rb6) v(xtop.rb7)
.tran 0.1n 2.4u 0 0.5n

.control
run
write stall.raw v(en) v(xtop.ra1) v(xtop.ra2) v(xtop.ra3) v(xtop.ra4) v(xtop.ra5) v(xtop.ra6) v(xtop.ra7) v(xtop.rb1) v(xtop.rb2) v(xtop.rb3) v(xtop.rb4) v(xtop.rb5) v(xtop.rb6) v(xtop.rb7)
.endc
.end
