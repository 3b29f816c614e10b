* supply: mean supply current over whole chopper periods
* ---------------------------------------------------------------------------
* supply.sp    Mean VDD current of the chopped amplifier
* ---------------------------------------------------------------------------
* The bridge and the ADC load have supplies of their own, so Vdd carries the
* amplifier and its bias current alone. The mean is over three whole
* chopper periods after start-up.

.include spice/cfia.spice
.include benches/fixture.spice
.include benches/nodeset_cfia.spice

.param half = 20u

Vdd     vdd   0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}
Cbias   ibias       0     1p

Vsig    vsig 0 0
Vbridge vdd_bridge 0 {vdd}
XBRIDGE vdd_bridge 0 inp inn vsig fixture_bridge

Vchop   chop_source  0 pulse(0 {vdd_logic} {half} 0.2n 0.2n {half} {2*half})
Rchop   chop_source  chop 1k
Rdem    dem    0  1k
Rrange  range  0  1k
Ren     vdd_logic    en    1k

XDUT vdd 0 vdd_logic inp inn outp outn ibias chop dem range en cfia

Bref    ref     0 v = v(vdd)/2
Vtrack  track   0 pulse(0 1 {half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 0.1u 2n 2n {half/2-0.2u} {half})
Vadc    vdd_adc 0 {vdd}
XADCP outp vdd_adc 0 ref track reset fixture_adc
XADCN outn vdd_adc 0 ref track reset fixture_adc

.options method=gear reltol=1e-4

.control
save i(vdd)
* The operating point converges at reltol=1e-4 only. The transient then runs
* at 1e-3, which moved the settled samples by 11 uV at the output against a
* run at 1e-4, in a fifth of the time.
op
option reltol=1e-3 trtol=30 abstol=1e-10 vntol=1e-5
tran 2u 240u
meas tran current avg i(vdd) from=120u to=240u
let idd = -1e6*current
echo "idd_ua = $&idd"
.endc
.end
