* supply: mean supply current over whole chopper periods
* ---------------------------------------------------------------------------
* supply.sp    Mean VDD current of the chopped amplifier
* ---------------------------------------------------------------------------
* The whole circuit runs with its sequencer. The bridge and the ADC load have
* supplies of their own, so Vdd carries the amplifier and its bias current
* alone. The mean is over one whole chopper period after start-up, which
* read the same current as three to 0.001 uA at tt (design notes, item 32).

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice
.include benches/nodeset_off_bolmira.spice

.param half = 20u

Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
* bias source of a PMOS mirror, which leaves the pin near VDD while EN is low
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     1p

Vsig    vsig        0    0
Vbridge vdd_bridge  0    {vdd}
XBRIDGE vdd_bridge 0 inp inn vsig fixture_bridge

Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)

* The sequencer leaves reset at the CLK rising edge 9.5 periods in, and no
* conversion restarts the chopper.
.param clock_period = 625n
.param run_edge     = {9.5*clock_period}
.param restart      = {run_edge}
.include benches/chopper_edges.spice
Rconv   conv          0      1k
Rrange  range         0      1k
Ven     en_source     0 pwl(0 0 5u 0 5.2u {vdd_logic})
Ren     en_source     en     1k

XDUT vdd 0 vdd_logic inp inn outp outn ibias clk conv range en bolmira

Vadc    vdd_adc 0 {vdd}
Bref    ref     0 v = v(vdd_adc)/2
Vtrack  track   0 pulse(0 1 {half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 0.1u 2n 2n {half/2-0.2u} {half})
XADCP outp vdd_adc 0 ref track reset fixture_adc
XADCN outn vdd_adc 0 ref track reset fixture_adc

.options method=gear reltol=1e-3 trtol=30 abstol=1e-10 vntol=1e-5 rshunt=1e12

.control
save i(vdd)
tran 2u 100u
meas tran current avg i(vdd) from=60u to=100u
let idd = -1e6*current
echo "idd_ua = $&idd"
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
