* startup: whole circuit from a supply ramp, both ranges
* ---------------------------------------------------------------------------
* startup.sp    Settling from a 10 us supply ramp with the sequencer
* ---------------------------------------------------------------------------
* Half of full scale is applied. Range L runs first, then range H, each from
* zero supply. EN is tied to the logic supply and CONV stays low, so the
* range register follows the RANGE pin.

.include spice/cfia.spice
.include spice/bolmira.spice
.include benches/fixture.spice

.param half = 20u

* ---------------------------------------------------------------------------
* Ramped supplies and bias
* ---------------------------------------------------------------------------
Vdd     vdd         0    pwl(0 0 10u {vdd})
Vlogic  vdd_logic   0    pwl(0 0 10u {vdd_logic})
* bias source of a PMOS mirror, which leaves the pin near VDD while EN is low
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     1p
* Output resistance of that mirror. Without it the pin floats while EN is
* low, and a run at tt stopped with "timestep too small" at the pin during
* the supply ramp.
Rbias   vdd         ibias 1G

* ---------------------------------------------------------------------------
* Range selection and bridge signal
* ---------------------------------------------------------------------------
Vselect select 0 1
Bsig    vsig   0 v = v(select) > 0.5 ? 37.5m : 7.5m
XBRIDGE vdd 0 inp inn vsig fixture_bridge

* ---------------------------------------------------------------------------
* Clock and pins
* ---------------------------------------------------------------------------
Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)

Brange  range_source 0 v = v(select)*v(vdd_logic)
Rrange  range_source range 1k
Rconv   conv         0     1k
Ren     vdd_logic    en    1k

* ---------------------------------------------------------------------------
* Amplifier and ADC load
* ---------------------------------------------------------------------------
XDUT vdd 0 vdd_logic inp inn outp outn ibias clk conv range en bolmira

Bref    ref     0 v = v(vdd)/2
Vtrack  track   0 pulse(0 1 {half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 0.1u 2n 2n {half/2-0.2u} {half})
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.options method=gear reltol=5e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn

tran 0.5u 240u
wrdata startup_l.dat v(outp) v(outn)

alter vselect dc = 0
tran 0.5u 240u
wrdata startup_h.dat v(outp) v(outn)
.endc
.end
