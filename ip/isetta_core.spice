.include isetta_ring.spice
.include isetta_rnet.spice

* Ring A runs from inn and ring B from inp, because a Topology-D ring slows as its input rises.
* A positive input then speeds ring A and slows ring B.
.subckt isetta_core inp inn iso kick vddr_a vddr_b pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss
* RING A
xneta inn sa1 sa2 sa3 sa4 sa5 sa6 sa7 iso vss isetta_rnet
xringa vddr_a kick sa1 sa2 sa3 sa4 sa5 sa6 sa7 pa1 pa2 pa3 pa4 pa5 pa6 pa7 vdd vss isetta_ring

* RING B
xnetb inp sb1 sb2 sb3 sb4 sb5 sb6 sb7 iso vss isetta_rnet
xringb vddr_b kick sb1 sb2 sb3 sb4 sb5 sb6 sb7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 vdd vss isetta_ring
.ends isetta_core
