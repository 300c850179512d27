* Each pin gets a floor at 0.22 vdd (0.436 V at ff, 1.98 V). Below it a drive from vdd holds the
* pin node against its 500 ohm source, so that the ring on that pin stays under 45 MHz with its pin
* driven to vss. The range ends at 0.45 V at the driver, about 0.47 V at the pin node, and a ring
* reaches 45 MHz at 0.40 V on the pin node at ff and -40 C, so the floor sits in a window of 67 mV.
* The floor works on the pin node with no series resistor, which leaves span and linearity alone.
.subckt isetta_clamp inp inn sleep iso vdd vss
* REFERENCE
* 11 of 50 equal units. About 0.36 uA at typical, off in power-down, when ref rests at vss.
xrefsw sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1 sw t1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt5 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt6 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt7 t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt8 t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt9 t8 t9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt10 t9 t10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt11 t10 t11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt12 t11 t12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt13 t12 t13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt14 t13 t14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt15 t14 t15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt16 t15 t16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt17 t16 t17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt18 t17 t18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt19 t18 t19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt20 t19 t20 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt21 t20 t21 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt22 t21 t22 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt23 t22 t23 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt24 t23 t24 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt25 t24 t25 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt26 t25 t26 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt27 t26 t27 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt28 t27 t28 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt29 t28 t29 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt30 t29 t30 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt31 t30 t31 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt32 t31 t32 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt33 t32 t33 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt34 t33 t34 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt35 t34 t35 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt36 t35 t36 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt37 t36 t37 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt38 t37 t38 vss sky130_fd_pr__res_high_po w=0.35 l=100
xt39 t38 ref vss sky130_fd_pr__res_high_po w=0.35 l=100
xb1 ref b1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb8 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb9 b8 b9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb10 b9 b10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb11 b10 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* FLOORS
xfloora inn ref sleep iso vdd vss isetta_floor
xfloorb inp ref sleep iso vdd vss isetta_floor
.ends isetta_clamp

.subckt isetta_floor pin ref sleep iso vdd vss
* COMPARATOR
* Three 20 um PMOS with their gates on sleep set the tail. The current follows process and vdd,
* which costs nothing here, because the floor is only needed at ff, where it is largest.
xtail1 tail sleep t1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.14 as=0.14 pd=1.56 ps=1.56
xtail2 t1 sleep t2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.14 as=0.14 pd=1.56 ps=1.56
xtail3 t2 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.14 as=0.14 pd=1.56 ps=1.56
* 4 um2 a device for an offset of about 9 mV sigma, with the mirror poles above the loop's
* crossover at this current
xinpin dpin pin tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinref dref ref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpin dpin dpin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xturn pref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* Four copies of each mirror slew the drive's gate four times faster. They carry no current in
* range, where the gate rests at vdd.
xsink1 gate dpin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 gate dpin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 gate dpin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4 gate dpin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource1 gate pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource2 gate pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource3 gate pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource4 gate pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the drive off in power-down
xoff gate iso vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Miller capacitance for a loop that closes in about 110 ns at ff without ringing
xcomp gate pin sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* DRIVE
* High Vt for picoamps of leakage onto the pin in power-down at ff and 85 C. It sources the
* 0.9 mA that a driver at vss draws through 500 ohm from a pin held at the floor.
xdrive pin gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends isetta_floor
