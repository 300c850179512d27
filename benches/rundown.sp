isetta rundown: pin currents after en falls while both rings run, pins at the ends of the range
* SUPPLY AND DRIVE
* en is high from 20 to 720 ns. The pins sit at the two ends of the input range, so one run
* shows both.
vsup board 0 {vdd}
xpackage board vdd package
.include package.spice
vinp inp_drv 0 0.75
vinn inn_drv 0 0.45
rinp inp_drv inp 500
rinn inn_drv inn 500
ven en_drv 0 PWL(0 0 20n 0 20.1n {vdd} 720n {vdd} 720.1n 0)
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

.save v(en) i(vinp) i(vinn)
.tran 0.1n 8.72u 0 0.5n

.control
run
write rundown.raw v(en) i(vinp) i(vinn)
.endc
.end
