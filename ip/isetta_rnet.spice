.subckt isetta_rnet vin s1 s2 s3 s4 s5 s6 s7 iso vss
* LEGS
xl1 vin s1 ret vss isetta_leg
xl2 vin s2 ret vss isetta_leg
xl3 vin s3 ret vss isetta_leg
xl4 vin s4 ret vss isetta_leg
xl5 vin s5 ret vss isetta_leg
xl6 vin s6 ret vss isetta_leg
xl7 vin s7 ret vss isetta_leg

* ISOLATION
* In the return to vss, below R_s, where its source is at 0 V and its gate at full drive, so that
* its on-resistance is small, constant and out of the signal path. Long channel for leakage at
* ff and 85 C, since in power-down the pin sees it through the strings.
xiso ret iso vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends isetta_rnet

* One leg: R_i from the pin to the source node and R_s = 7 R_i to the return, all of one 20 kohm
* unit, so that the ratio 7/8 holds by construction and the units interdigitate when drawn.
* Seven legs in parallel give 22.9 kohm per pin, so the 500 ohm source costs 2% of gain.
.subckt isetta_leg vin s ret vss
xri vin s vss sky130_fd_pr__res_high_po w=1 l=60.4
xrs1 s r1 vss sky130_fd_pr__res_high_po w=1 l=60.4
xrs2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=60.4
xrs3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=60.4
xrs4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=60.4
xrs5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=60.4
xrs6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=60.4
xrs7 r6 ret vss sky130_fd_pr__res_high_po w=1 l=60.4
.ends isetta_leg
