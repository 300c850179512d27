* Junctions of the isolated p-wells under the ring NMOS, one well a stage with its body on the
* stage's source node. Magic extracts only a bias-free area term of about 0.55 fF a well, so these
* estimates stay with the drawn core and count that term twice. The deep n-well is on vdd,
* because on the ring rail it would forward-bias the junctions from the pins in power-down.
* The kit's pw2dn diode stops ngspice's transient (timestep too small) through its near-zero series
* resistance, so each junction is its capacitance at 1.2 V of reverse bias, taken from that diode
* at typical (the drawn 6.06 um2 and 9.88 um, 4.4 fF) and scaled with the kit's corner of its
* area term.
.subckt isetta_wells sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd
.param cwell={4.4f*sw_pw_dnw_cj/0.0003824}
* RING A
cwa1 sa1 vdd {cwell}
cwa2 sa2 vdd {cwell}
cwa3 sa3 vdd {cwell}
cwa4 sa4 vdd {cwell}
cwa5 sa5 vdd {cwell}
cwa6 sa6 vdd {cwell}
cwa7 sa7 vdd {cwell}

* RING B
cwb1 sb1 vdd {cwell}
cwb2 sb2 vdd {cwell}
cwb3 sb3 vdd {cwell}
cwb4 sb4 vdd {cwell}
cwb5 sb5 vdd {cwell}
cwb6 sb6 vdd {cwell}
cwb7 sb7 vdd {cwell}
.ends isetta_wells
