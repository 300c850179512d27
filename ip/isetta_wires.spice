* Estimated wiring capacitance of the nets between blocks, outside the drawn core.
* Ring nodes run about 40 um to their restorers, restored phases about 40 um to both sampler banks,
* and the gated clock about 250 um to the samplers' bank clocks and the logic.
.subckt isetta_wires pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 gclk vss
* RING NODES
cpa1 pa1 vss 8f
cpa2 pa2 vss 8f
cpa3 pa3 vss 8f
cpa4 pa4 vss 8f
cpa5 pa5 vss 8f
cpa6 pa6 vss 8f
cpa7 pa7 vss 8f
cpb1 pb1 vss 8f
cpb2 pb2 vss 8f
cpb3 pb3 vss 8f
cpb4 pb4 vss 8f
cpb5 pb5 vss 8f
cpb6 pb6 vss 8f
cpb7 pb7 vss 8f

* RESTORED PHASES
cra1 ra1 vss 8f
cra2 ra2 vss 8f
cra3 ra3 vss 8f
cra4 ra4 vss 8f
cra5 ra5 vss 8f
cra6 ra6 vss 8f
cra7 ra7 vss 8f
crb1 rb1 vss 8f
crb2 rb2 vss 8f
crb3 rb3 vss 8f
crb4 rb4 vss 8f
crb5 rb5 vss 8f
crb6 rb6 vss 8f
crb7 rb7 vss 8f

* GATED CLOCK
cgclk gclk vss 40f
.ends isetta_wires
