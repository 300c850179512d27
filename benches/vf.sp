isetta vf: tuning curve of the core with its restorers and clocked samplers
.include vf_stimulus.spice

* SUPPLY AND DRIVE
* Each pin is driven through 500 ohm. Clock and enable come through 50 ohm with 100 ps edges.
vsup vdd 0 {vdd}
rinp inp_drv inp 500
rinn inn_drv inn 500
ven en_drv 0 PWL(0 0 20n 0 20.1n {vdd})
ren en_drv en 50
vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_drv clk 50

* CONTROL AND SUPPLY
xctrl clk en gclk en_fdc sleep iso kick vdd 0 isetta_ctrl
xheada vdd vddr_a sleep 0 isetta_header
xheadb vdd vddr_b sleep 0 isetta_header

* RINGS
xcore inp inn iso kick vddr_a vddr_b pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 isetta_core
xwells sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd isetta_wells

* RESTORERS AND SAMPLERS
xra1 pa1 ra1 vdd 0 isetta_restore
xra2 pa2 ra2 vdd 0 isetta_restore
xra3 pa3 ra3 vdd 0 isetta_restore
xra4 pa4 ra4 vdd 0 isetta_restore
xra5 pa5 ra5 vdd 0 isetta_restore
xra6 pa6 ra6 vdd 0 isetta_restore
xra7 pa7 ra7 vdd 0 isetta_restore
xrb1 pb1 rb1 vdd 0 isetta_restore
xrb2 pb2 rb2 vdd 0 isetta_restore
xrb3 pb3 rb3 vdd 0 isetta_restore
xrb4 pb4 rb4 vdd 0 isetta_restore
xrb5 pb5 rb5 vdd 0 isetta_restore
xrb6 pb6 rb6 vdd 0 isetta_restore
xrb7 pb7 rb7 vdd 0 isetta_restore
xsample gclk ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 isetta_sampler
xwires pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 gclk 0 isetta_wires

* LOGIC LOAD
* The sampled phases see one gate each in the logic, and en_fdc the reset pins of its flops.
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
cenfdc en_fdc 0 40f

.save v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7) v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(ra6) v(ra7) v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) v(rb6) v(rb7)
.tran 0.1n {vf_stop}

.control
run
write vf.raw v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7) v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(ra6) v(ra7) v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) v(rb6) v(rb7)
.endc
.end
