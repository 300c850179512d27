.subckt isetta_ring vddr kick s1 s2 s3 s4 s5 s6 s7 p1 p2 p3 p4 p5 p6 p7 vdd vss
* STAGES
xs1 p7 p1 vddr s1 vdd vss isetta_stage
xs2 p1 p2 vddr s2 vdd vss isetta_stage
xs3 p2 p3 vddr s3 vdd vss isetta_stage
xs4 p3 p4 vddr s4 vdd vss isetta_stage
xs5 p4 p5 vddr s5 vdd vss isetta_stage
xs6 p5 p6 vddr s6 vdd vss isetta_stage
xs7 p6 p7 vddr s7 vdd vss isetta_stage

* KICK
* Holds p1 low against its stage PMOS at ff and 1.98 V while the rail comes up, so that the ring
* starts from the alternating state with one edge in flight. It is off in power-down, because
* p1 held low there would open a path from the pin through R_i and stage 1.
xkick p1 kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends isetta_ring

* The NMOS sits in an isolated p-well with its body on its source, because body effect at ss and
* -40 C would otherwise leave no overlap between the two devices at 1.62 V. The PMOS well is on
* vdd, so that in power-down, with the rail tied to the pin, the well stays reverse-biased and the
* nodes rest near the source level with no path to vss.
.subckt isetta_stage in out vddr s vdd vss
xp out in vddr vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low Vt for overlap at 1.62 V, -40 C
xn out in s s sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, so the resistors set the fall
* The load is thin-oxide gate capacitance, which the kit holds at one value over its corners, so
* that the node capacitance no longer follows the resistors to ff. A MIM load followed them and
* took the fastest ring at ff to 53 MHz. Four 1 um fingers keep the channel's charging time well
* under the edge where the node crosses the device's threshold near the bottom of its swing.
xc vss out vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=4 ad=1.18 as=1.89 pd=8.84 ps=13.95 $ 13 um2 of gate sets the centre frequency
.ends isetta_stage
