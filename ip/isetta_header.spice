.subckt isetta_header vdd vddr pin sleep vss

* HEADER
* Two devices in series, each twice the width of one, so the drop stays at 13 mV at 60 uA at ss,
* -40 C, 1.62 V. In power-down the middle node is held at vss, so the upper device's hot leakage
* goes to vss and never reaches the rail, and the lower device is off with its gate 1.2 V above
* its source.
xheadtop mid sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xheadbot vddr sleep mid vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmid mid sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RAIL TIE
* In power-down the rail rests at its own ring's pin, so the stage outputs, the source nodes and the
* p-wells under them all sit at the pin's voltage and no junction on the pin's path is forward
* biased. One network unit limits the rail's discharge into the pin when en falls to about 70 uA.
* It sits on the rail side, so that the switch's source is the pin itself.
xtieres vddr tie vss sky130_fd_pr__res_high_po w=1 l=60.4
* Low Vt, because a standard-Vt switch with its source at 0.75 V passes only about 1 uA at ss,
* -40 C and 1.62 V, and the rail would take microseconds to come down to the pin.
xtie tie sleep pin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECAP
* 320 um2 of gate, 2.5 pF at ss, -40 C, 1.62 V
xdecap vss vddr vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

.ends
