* noise_rc  kT/C of two series resistors, one inside an opamp instance
* ============================================================================
* noise_rc.sp  Known case for the noise split of the noise bench
* ============================================================================

.subckt amp a b
rop a b 1k
.ends

.subckt int a b
xamp a b amp
.ends

vin  in 0 dc 0 ac 1
rsrc in a 1k
xint1 a b int
c1   b 0 1p

.control
set filetype = ascii
listing e > listing.txt
noise v(b) vin dec 50 1 1e13 1
write noise_rc.raw
.endc
.end
