* Junctions of the isolated p-wells under the ring NMOS, one well a stage with its body on the
* stage's source node. Extraction gives no well junctions, so these estimates stay after the core
* is drawn. The deep n-well is on vdd, because on the ring rail it would forward-bias the
* junctions from the pins in power-down.
.subckt isetta_wells sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd
* RING A
xwa1 sa1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16 $ 4 x 4 um well, 9 fF at 0.9 V
xwa2 sa2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwa3 sa3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwa4 sa4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwa5 sa5 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwa6 sa6 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwa7 sa7 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16

* RING B
xwb1 sb1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwb2 sb2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwb3 sb3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwb4 sb4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwb5 sb5 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwb6 sb6 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
xwb7 sb7 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=16 perim=16
.ends isetta_wells
