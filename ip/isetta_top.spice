.include isetta_front.spice
.include isetta_sampler.spice
.include isetta_wires_out.spice

* The converter logic is not part of this subcircuit. It joins in the testbenches, on gclk,
* en_fdc and the two banks of sampled phases.
.subckt isetta_top inp inn clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 gclk en_fdc vdd vss
xfront inp inn clk en ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 gclk en_fdc vdd vss isetta_front

* SAMPLERS
xsample gclk ra1 ra2 ra3 ra4 ra5 ra6 ra7 rb1 rb2 rb3 rb4 rb5 rb6 rb7 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 vdd vss isetta_sampler

* WIRE LOADS
xwiresout qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 vss isetta_wires_out
.ends isetta_top
