* Estimated wiring capacitance of the sampled phases, about 30 um each to the logic.
.subckt isetta_wires_out qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vss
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
.ends isetta_wires_out
