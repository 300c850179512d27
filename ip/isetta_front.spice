.include isetta_core.spice
.include isetta_header.spice
.include isetta_restore.spice
.include isetta_ctrl.spice
.include isetta_wires.spice
.include isetta_wells.spice
.include isetta_clamp.spice

* Everything up to the restored phases. The V-F bench runs it alone, with the samplers' D pins
* as its load, because the samplers' switching costs most of a transient and bears on no
* frequency figure.
.subckt isetta_front inp inn clk en ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 gclk en_fdc vdd vss
* CONTROL AND SUPPLY
xctrl clk en gclk en_fdc sleep iso kick vdd vss isetta_ctrl
xheada vdd vddr_a inn sleep vss isetta_header
xheadb vdd vddr_b inp sleep vss isetta_header

* INPUT FLOORS
xclamp inp inn sleep iso vdd vss isetta_clamp

* RINGS
xcore inp inn iso kick vddr_a vddr_b pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss isetta_core
xwells sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd isetta_wells

* RESTORERS
xra1 pa1 ra1 sleep vdd vss isetta_restore
xra2 pa2 ra2 sleep vdd vss isetta_restore
xra3 pa3 ra3 sleep vdd vss isetta_restore
xra4 pa4 ra4 sleep vdd vss isetta_restore
xra5 pa5 ra5 sleep vdd vss isetta_restore
xra6 pa6 ra6 sleep vdd vss isetta_restore
xra7 pa7 ra7 sleep vdd vss isetta_restore
xrb1 pb1 rb1 sleep vdd vss isetta_restore
xrb2 pb2 rb2 sleep vdd vss isetta_restore
xrb3 pb3 rb3 sleep vdd vss isetta_restore
xrb4 pb4 rb4 sleep vdd vss isetta_restore
xrb5 pb5 rb5 sleep vdd vss isetta_restore
xrb6 pb6 rb6 sleep vdd vss isetta_restore
xrb7 pb7 rb7 sleep vdd vss isetta_restore

* WIRE LOADS
xwires pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 gclk vss isetta_wires
.ends isetta_front
