* Estimated wiring capacitance of the nets between blocks, until the core is drawn and extracted.
* Ring nodes run about 40 um to their restorers, restored phases about 30 um to the samplers,
* sampled phases about 30 um to the logic, and the gated clock about 250 um to 41 flops.
.subckt isetta_wires pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 gclk vss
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
cra1 ra1 vss 6f
cra2 ra2 vss 6f
cra3 ra3 vss 6f
cra4 ra4 vss 6f
cra5 ra5 vss 6f
cra6 ra6 vss 6f
cra7 ra7 vss 6f
crb1 rb1 vss 6f
crb2 rb2 vss 6f
crb3 rb3 vss 6f
crb4 rb4 vss 6f
crb5 rb5 vss 6f
crb6 rb6 vss 6f
crb7 rb7 vss 6f

* SAMPLED PHASES
cqa1 qa1 vss 6f
cqa2 qa2 vss 6f
cqa3 qa3 vss 6f
cqa4 qa4 vss 6f
cqa5 qa5 vss 6f
cqa6 qa6 vss 6f
cqa7 qa7 vss 6f
cqb1 qb1 vss 6f
cqb2 qb2 vss 6f
cqb3 qb3 vss 6f
cqb4 qb4 vss 6f
cqb5 qb5 vss 6f
cqb6 qb6 vss 6f
cqb7 qb7 vss 6f

* GATED CLOCK
cgclk gclk vss 40f
.ends isetta_wires
