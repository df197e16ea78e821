kanboost start-up from rest with the test-mode logic beside it
* ----------------------------------------------------------------------------
* tmode_run.sp           tmode in Icarus beside the macro, enable to latch
* ----------------------------------------------------------------------------
* The start-up bench runs this deck beside startup.sp at the typical corner.
* It ends 128 cycles after EN, once the detector has tripped (about 107
* cycles at tt) and tmode has latched COUNT and PASS; a trip later than
* that leaves PASS low.

.include startup.spice
.include tmode_cosim.spice

.control
set num_threads=1
tran 1n 38u 0 10n
rusage totiter traniter tranpoints trancuriters tranrejected time
write tmode.raw
.endc

.end
