.subckt package board pin

* BOND WIRES AND LEADS
* one 1 mm bond wire (1 nH, 50 mohm) and one QFN lead (0.5 nH, 50 mohm) on each of vdd and vss.
* The vss half of the loop is placed in the vdd branch, so the macro's vss stays the bench ground.
lbond board lead 3n
rbond lead chip 0.2

* CHIP DECOUPLING
* about 200 pF of MOS decap cells around the macro, with 1 ohm of channel resistance as its ESR
cdecap chip esr 200p
resr esr 0 1

* GRID
* the macro's share of the met4 and met5 straps from the pads, 1 ohm on each of vdd and vss
rgrid chip pin 2

.ends package
