* rc reference for the raw reader
V1 a 0 PULSE(0 1.8 10n 2n 2n 20n 50n)
R1 a b 1k
C1 b 0 5p
.control
set num_threads=1
tran 0.5n 100n
set filetype=binary
write ngspice_rc_binary.raw v(a) v(b)
set filetype=ascii
write ngspice_rc_ascii.raw v(a) v(b)
.endc
.end
