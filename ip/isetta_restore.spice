.subckt isetta_restore in out vdd vss

* INPUT STAGE
* The pull-down returns through a diode-connected low-Vt device. This lifts the switching point to the
* middle of the ring swing, makes it track the NMOS threshold over corners and keeps the stage from
* conducting at the ring low level.
* minimum sizes, to keep the ring load small
xpin mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnin mid in foot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sets the threshold shift, about 0.2 V at typical
xfoot foot foot vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* Standard-Vt PMOS at twice the NMOS width. A high-Vt one makes the rising edge late at ss, -40 C.
xpout out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives one flop D input
xnout out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
