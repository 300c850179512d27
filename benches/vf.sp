isetta vf: tuning curve of the whole circuit through its restorers and clocked samplers
.include ../build/stimulus/vf_stimulus.spice

* SUPPLY AND DRIVE
* Each pin is driven through 500 ohm. Clock and enable come through 50 ohm with 100 ps edges.
vsup vdd 0 {vdd}
rinp inp_drv inp 500
rinn inn_drv inn 500
ren en_drv en 50
vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_drv clk 50

* CIRCUIT
xtop inp inn clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 gclk en_fdc vdd 0 isetta_top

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

* RESTORER SWITCHING POINT
* A spare restorer on a ramp over the whole run, through about a ring stage's output resistance,
* with the wire and one idle flop on its output as on the others.
rramp ramp_drv ramp 10k
cramp ramp 0 8f
xswitch ramp switched vdd 0 isetta_restore
cswitched switched 0 6f
xswload 0 switched 0 0 vdd vdd swload sky130_fd_sc_hd__dfxtp_1

.include ../ip/isetta_top.spice

.save v(en) v(inp_drv) v(inn_drv) v(ramp) v(switched)
+ v(xtop.pa1) v(xtop.pa2) v(xtop.pa3) v(xtop.pa4) v(xtop.pa5) v(xtop.pa6) v(xtop.pa7)
+ v(xtop.pb1) v(xtop.pb2) v(xtop.pb3) v(xtop.pb4) v(xtop.pb5) v(xtop.pb6) v(xtop.pb7)
+ v(xtop.ra1) v(xtop.ra2) v(xtop.ra3) v(xtop.ra4) v(xtop.ra5) v(xtop.ra6) v(xtop.ra7)
+ v(xtop.rb1) v(xtop.rb2) v(xtop.rb3) v(xtop.rb4) v(xtop.rb5) v(xtop.rb6) v(xtop.rb7)
* The step is capped at 0.5 ns, not at the 0.1 ns print step, to keep the run near 40,000 points.
.tran 0.1n {vf_stop} 0 0.5n

.control
run
write vf.raw v(en) v(inp_drv) v(inn_drv) v(ramp) v(switched) v(xtop.pa1) v(xtop.pa2) v(xtop.pa3) v(xtop.pa4) v(xtop.pa5) v(xtop.pa6) v(xtop.pa7) v(xtop.pb1) v(xtop.pb2) v(xtop.pb3) v(xtop.pb4) v(xtop.pb5) v(xtop.pb6) v(xtop.pb7) v(xtop.ra1) v(xtop.ra2) v(xtop.ra3) v(xtop.ra4) v(xtop.ra5) v(xtop.ra6) v(xtop.ra7) v(xtop.rb1) v(xtop.rb2) v(xtop.rb3) v(xtop.rb4) v(xtop.rb5) v(xtop.rb6) v(xtop.rb7)
.endc
.end
