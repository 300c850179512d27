isetta vf: tuning curve of the front end, rings through their restorers
.include ../build/stimulus/vf_stimulus.spice

* SUPPLY AND DRIVE
* Each pin is driven through 500 ohm. Clock and enable come through 50 ohm with 100 ps edges.
* The clock stops high once the clock gate has opened, since no sampler is clocked here.
* Vsup in the stimulus feeds the macro through the package and raises vdd in the supply steps.
xpackage board vdd package
.include package.spice
vspare spare 0 {vdd}
rinp inp_drv inp 500
rinn inn_drv inn 500
ren en_drv en 50
rclk clk_drv clk 50

* CIRCUIT
* The front end of isetta_top, the same subcircuit that the macro instantiates.
xtop inp inn clk en ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 gclk en_fdc vdd 0 isetta_front

* SAMPLER AND LOGIC LOAD
* Each restored phase sees the 8 fF wire inside the front end and the D pins of both sampler
* banks, 1.68 fF each in the kit's typical Liberty. The gated clock sees the bank select and bank
* clock gates and the logic's clock pins, en_fdc the reset pins of the logic's flops.
cdra1 ra1 0 3.36f
cdra2 ra2 0 3.36f
cdra3 ra3 0 3.36f
cdra4 ra4 0 3.36f
cdra5 ra5 0 3.36f
cdra6 ra6 0 3.36f
cdra7 ra7 0 3.36f
cdrb1 rb1 0 3.36f
cdrb2 rb2 0 3.36f
cdrb3 rb3 0 3.36f
cdrb4 rb4 0 3.36f
cdrb5 rb5 0 3.36f
cdrb6 rb6 0 3.36f
cdrb7 rb7 0 3.36f
cgclkpins gclk 0 17f
cenfdc en_fdc 0 40f

* RESTORER SWITCHING POINT
* A spare restorer on a ramp over the whole run, through about a ring stage's output resistance,
* with the wire and two idle flops on its output as on the others. Its header is held on. It has a
* supply of its own at vdd, because the ramp can cross its switching point in a supply step.
rramp ramp_drv ramp 10k
cramp ramp 0 8f
xswitch ramp switched 0 spare 0 isetta_restore
cswitched switched 0 8f
xswload 0 switched 0 0 spare spare swload sky130_fd_sc_hd__dfxtp_1
xswload2 0 switched 0 0 spare spare swload2 sky130_fd_sc_hd__dfxtp_1

.include ../ip/isetta_front.spice

.save v(en) v(inp_drv) v(inn_drv) v(ramp) v(switched) v(vdd)
+ v(xtop.pa1) v(xtop.pa2) v(xtop.pa3) v(xtop.pa4) v(xtop.pa5) v(xtop.pa6) v(xtop.pa7)
+ v(xtop.pb1) v(xtop.pb2) v(xtop.pb3) v(xtop.pb4) v(xtop.pb5) v(xtop.pb6) v(xtop.pb7)
+ v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(ra6) v(ra7)
+ v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) v(rb6) v(rb7)
* The step is capped at 0.25 ns, which keeps timestep noise in the fitted frequencies under
* 0.01% of span. Without a TMAX the 0.1 ns print step would cap it.
.tran 0.1n {vf_stop} 0 0.25n

.control
run
write vf.raw v(en) v(inp_drv) v(inn_drv) v(ramp) v(switched) v(vdd) v(xtop.pa1) v(xtop.pa2) v(xtop.pa3) v(xtop.pa4) v(xtop.pa5) v(xtop.pa6) v(xtop.pa7) v(xtop.pb1) v(xtop.pb2) v(xtop.pb3) v(xtop.pb4) v(xtop.pb5) v(xtop.pb6) v(xtop.pb7) v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(ra6) v(ra7) v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) v(rb6) v(rb7)
.endc
.end
