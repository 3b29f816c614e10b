* transfer: chopped two-point transfer, both DEM states and ranges
* ---------------------------------------------------------------------------
* transfer.sp    Gain error and offset, chopped, with the ADC load
* ---------------------------------------------------------------------------
* After a start-up interval come eight segments, each a
* settling chopper period and then a conversion of
* whole chopper periods: range H then L, DEM state 0 then 1, +FS then -FS.
* A noiseless transient repeats each period exactly once settled, so two
* periods read what 64 would, at a thirty-second of the CPU time. The bridge
* bench runs whole 64-period conversions.

.include spice/cfia.spice
.include benches/fixture.spice
.include benches/nodeset_cfia.spice

.param half    = 20u
.param start   = 120u
.param periods = 2
.param segment = {(2 + 2*periods)*half}
.param fs_h    = 15m
.param fs_l    = 75m

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd     vdd_source  0    {vdd}
Rdd     vdd_source  vdd  1
Cdecap  vdd         0    1n
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}
Cbias   ibias       0     1p

* ---------------------------------------------------------------------------
* Bridge and its signal
* ---------------------------------------------------------------------------
Vsig  vsig 0 pwl(0 {fs_h}
+  {start+1*segment} {fs_h}  {start+1*segment+1u} {-fs_h}  {start+2*segment} {-fs_h}  {start+2*segment+1u} {fs_h}
+  {start+3*segment} {fs_h}  {start+3*segment+1u} {-fs_h}  {start+4*segment} {-fs_h}  {start+4*segment+1u} {fs_l}
+  {start+5*segment} {fs_l}  {start+5*segment+1u} {-fs_l}  {start+6*segment} {-fs_l}  {start+6*segment+1u} {fs_l}
+  {start+7*segment} {fs_l}  {start+7*segment+1u} {-fs_l})
XBRIDGE vdd 0 inp inn vsig fixture_bridge

* ---------------------------------------------------------------------------
* Logic inputs through 1 kOhm
* ---------------------------------------------------------------------------
Vchop   chop_source  0 pulse(0 {vdd_logic} {half} 0.2n 0.2n {half} {2*half})
Vdem    dem_source   0 pwl(0 0 {start+2*segment} 0 {start+2*segment+0.2n} {vdd_logic}
+  {start+4*segment} {vdd_logic} {start+4*segment+0.2n} 0 {start+6*segment} 0 {start+6*segment+0.2n} {vdd_logic})
Vrange  range_source 0 pwl(0 0 {start+4*segment} 0 {start+4*segment+0.2n} {vdd_logic})
Rchop   chop_source  chop  1k
Rdem    dem_source   dem   1k
Rrange  range_source range 1k
Ren     vdd_logic    en    1k

* ---------------------------------------------------------------------------
* Amplifier and ADC load
* ---------------------------------------------------------------------------
XDUT vdd 0 vdd_logic inp inn outp outn ibias chop dem range en cfia

Bref    ref     0 v = v(vdd)/2
Vtrack  track   0 pulse(0 1 {half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 0.1u 2n 2n {half/2-0.2u} {half})
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn) v(inp) v(inn)
* The operating point converges at reltol=1e-4 only. The transient then runs
* at 1e-3, which moved the settled samples by 11 uV at the output against a
* run at 1e-4, in a fifth of the time.
op
option reltol=1e-3 trtol=30 abstol=1e-10 vntol=1e-5
tran 2u 1.08m
wrdata transfer.dat v(outp) v(outn) v(inp) v(inn)
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
