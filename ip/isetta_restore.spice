.subckt isetta_restore in out sleep vdd vss

* INPUT STAGE
* The switching point sits near three quarters of vdd (1.16 V at ss, -40 C to 1.52 V at ff, 85 C).
* A level that high catches the ring's slow resistor-set fall early and its fast rise only a little
* late, which evens out the restored high and low times and spaces the fourteen transitions
* evenly. The low-Vt PMOS against the low-Vt NMOS on its diode foot holds that fraction of vdd from
* ss to ff and rises with temperature as the ring's own crossing does. The foot also keeps the
* stage off at the highest ring low level.
* header, off in power-down
xhead top sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sets the switching point with xnin and xfoot
xpin mid in top vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.2 as=0.2 pd=1.98 ps=1.98
xnin mid in foot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfoot foot foot vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds mid low in power-down, so the output sits high with its low-Vt PMOS fully on
xpd mid sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT STAGE
* Low Vt, because a standard-Vt PMOS makes the restored rise late at ss, -40 C and lowers the duty
* cycle there by 0.02.
xpout out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives one flop D input
xnout out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
