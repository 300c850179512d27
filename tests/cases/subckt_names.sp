* vector names of a whole-circuit bench, kit-free
.subckt blk gclk vdd
vra1 ra1 0 PULSE(0 1.8 13n 0.2n 0.2n 14.8n 30n)
vrb7 rb7 0 PULSE(0 1.8 21n 0.2n 0.2n 17.8n 36n)
rload gclk 0 1meg
.ends blk
ven en 0 PWL(0 0 5n 0 5.1n 1.8)
vgclk gclk 0 PULSE(0 1.8 8n 0.1n 0.1n 4.9n 10n)
vvalid valid 0 PWL(0 0 48.3n 0 48.4n 1.8)
vcode0 code0 0 PULSE(0 1.8 18.3n 0.1n 0.1n 9.9n 20n)
vdd vdd 0 1.8
xtop gclk vdd blk
.control
set num_threads=1
tran 0.1n 100n
write ngspice_subckt.raw v(en) v(gclk) v(valid) v(code0) v(xtop.ra1) v(xtop.rb7)
.endc
.end
