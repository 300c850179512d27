.subckt isetta_header vdd vddr sleep vss

* HEADER
* 210 ohm at ss, -40 C, 1.62 V, so the rail drops 13 mV at 60 uA. High Vt keeps the off leakage in the pA range.
xheader vddr sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* CLAMP
* empties the rail within 20 ns
xclamp vddr sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECAP
* 320 um2 of gate, 2.5 pF at ss, -40 C, 1.62 V
xdecap vss vddr vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

.ends
