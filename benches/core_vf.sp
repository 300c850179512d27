isetta core_vf: tuning curve of the core, rails through their headers, phases into the restorers
.include ../build/stimulus/core_vf_stimulus.spice
.include ../ip/isetta_header.spice
.include ../ip/isetta_restore.spice
.include ../ip/isetta_wires.spice
.include ../ip/isetta_wells.spice

* SUPPLY AND DRIVE
* The pins see 500 ohm each. Sleep, iso and kick come through 1 kohm with 200 ps edges.
vsup vdd 0 {vdd}
rinp inp_drv inp 500
rinn inn_drv inn 500
rsleep sleep_drv sleep 1k
riso iso_drv iso 1k
rkick kick_drv kick 1k

* RAILS
xheada vdd vddr_a inn sleep 0 isetta_header
xheadb vdd vddr_b inp sleep 0 isetta_header

* CORE
xcore inp inn iso kick vddr_a vddr_b pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 isetta_core
xwells sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd isetta_wells

* RESTORERS
xra1 pa1 ra1 sleep vdd 0 isetta_restore
xra2 pa2 ra2 sleep vdd 0 isetta_restore
xra3 pa3 ra3 sleep vdd 0 isetta_restore
xra4 pa4 ra4 sleep vdd 0 isetta_restore
xra5 pa5 ra5 sleep vdd 0 isetta_restore
xra6 pa6 ra6 sleep vdd 0 isetta_restore
xra7 pa7 ra7 sleep vdd 0 isetta_restore
xrb1 pb1 rb1 sleep vdd 0 isetta_restore
xrb2 pb2 rb2 sleep vdd 0 isetta_restore
xrb3 pb3 rb3 sleep vdd 0 isetta_restore
xrb4 pb4 rb4 sleep vdd 0 isetta_restore
xrb5 pb5 rb5 sleep vdd 0 isetta_restore
xrb6 pb6 rb6 sleep vdd 0 isetta_restore
xrb7 pb7 rb7 sleep vdd 0 isetta_restore

* WIRE LOADS
* The ring nodes and restored phases take the macro's estimates. The clock is not in this bench,
* so its capacitor sits on ground.
xwires pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 0 0 isetta_wires

* FLOP INPUTS
* D pins of both sampler banks' sky130_fd_sc_hd__dfxtp_1, 1.68 fF each in the kit's typical Liberty
cfa1 ra1 0 3.36f
cfa2 ra2 0 3.36f
cfa3 ra3 0 3.36f
cfa4 ra4 0 3.36f
cfa5 ra5 0 3.36f
cfa6 ra6 0 3.36f
cfa7 ra7 0 3.36f
cfb1 rb1 0 3.36f
cfb2 rb2 0 3.36f
cfb3 rb3 0 3.36f
cfb4 rb4 0 3.36f
cfb5 rb5 0 3.36f
cfb6 rb6 0 3.36f
cfb7 rb7 0 3.36f

* TMAX is set explicitly and keeps the run at 16,000 to 18,000 points. Twice this step put
* about 0.1% of span of timestep noise into the fit at the fast corners.
.save v(inp_drv) v(inn_drv) v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(ra6) v(ra7) v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) v(rb6) v(rb7)
.tran 0.1n {vf_stop} 0 0.25n

.control
run
write core_vf.raw v(inp_drv) v(inn_drv) v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(ra6) v(ra7) v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) v(rb6) v(rb7)
.endc
.end
