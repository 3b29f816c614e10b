* transfer: chopped two-point transfer, both DEM states and ranges
* ---------------------------------------------------------------------------
* transfer.sp    Gain error and offset, chopped, with the ADC load
* ---------------------------------------------------------------------------
* A noiseless transient repeats each chopper period exactly once settled, so
* one read period gives what 64 would, and the bridge bench runs longer
* conversions.

.include benches/transfer_harness.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn inp inn
tran 2u $&stop_time
wrdata transfer.dat v(outp) v(outn) v(inp) v(inn)
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
