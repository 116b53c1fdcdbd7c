shelf noise, white resistor noise and a rising shelf behind an RC pole
* ----------------------------------------------------------------------------
* shelf.cir      Input noise known by hand, for the fold test
* ----------------------------------------------------------------------------
* R2 and R3 sit behind the noiseless buffer E1, so their noise is referred to
* the input through the 1 MHz pole of R1 and C1 and rises as f^2 above it.
* The spectrum is written as the core_noise bench writes its own.

V1  in  0    dc 0 ac 1
R1  in  a    10k
C1  a   0    15.9155p
E1  b   0    a 0 1
R2  b   out  10k
R3  out 0    10k

.control
set num_threads=1
noise v(out) V1 dec 50 100 1e7
setplot noise1
wrdata core_noise.txt inoise_spectrum
.endc
.end
