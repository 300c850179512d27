* Estimated wiring capacitance of the sampled phases, about 30 um each to the logic.
.subckt isetta_wires_out qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 vss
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
coa1 oa1 vss 6f
coa2 oa2 vss 6f
coa3 oa3 vss 6f
coa4 oa4 vss 6f
coa5 oa5 vss 6f
coa6 oa6 vss 6f
coa7 oa7 vss 6f
cob1 ob1 vss 6f
cob2 ob2 vss 6f
cob3 ob3 vss 6f
cob4 ob4 vss 6f
cob5 ob5 vss 6f
cob6 ob6 vss 6f
cob7 ob7 vss 6f
.ends isetta_wires_out
