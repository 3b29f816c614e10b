* full_scale_offset: chopped transfer with the 3-sigma total offset applied
* ---------------------------------------------------------------------------
* full_scale_offset.sp    Full-scale gain with the chopper ripple of 3 sigma
* ---------------------------------------------------------------------------
* A DC current between the folding nodes is chopped like the offset of the
* pairs. 136 nA is 1.82 mV at the input of a pair device of 150 uS at the
* slow corner, the 3-sigma total of pairs A and B, sinks and sources (Design
* review, section 2, case 3). The top level reaches the folding nodes by
* their flattened names.

.include benches/transfer_harness.spice

.param offset_current = 136n
Ioffset xdut.xamplifier.fold_p xdut.xamplifier.fold_n {offset_current}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn inp inn
tran 2u $&stop_time
wrdata full_scale_offset.dat v(outp) v(outn) v(inp) v(inn)
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
