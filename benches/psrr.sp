* psrr: supply rejection at DC, chopped, input-referred, range H
* ---------------------------------------------------------------------------
* psrr.sp    Supply rejection of the chopped amplifier
* ---------------------------------------------------------------------------
* Two transients of one mismatch sample, the first at the corner's supply
* and the second with VDD moved by 100 mV towards the middle of its range,
* so that no settling from a supply step enters a reading. Each reads a DEM
* pair at zero input, in conversions of 64 CLK periods read whole as in the
* transfer bench. The first adds one conversion at +FS, which shows that the
* loop is closed at the nominal gain.

.param clock_period = 625n
.param run_edge     = {9.5*clock_period}
.param conv_edge    = {16.5*clock_period + 5n}
.param restart      = {19.5*clock_period}
.param conv_period  = {64*clock_period}
.param half         = 20u
.param adc_phase    = {restart}
.param full_scale   = 15m
.param supply_step  = {vdd > 3.45 ? -0.1 : 0.1}
.csparam restart      = {restart}
.csparam conv_period  = {conv_period}
.csparam half         = {half}
.csparam lead         = 0.2u
.csparam full_scale   = {full_scale}
.csparam supply_step  = {supply_step}
.csparam moved_supply = {vdd + supply_step}
* Each run ends 0.1 us after its last sample, ahead of the chopper and DEM
* edges of the next restart.
.csparam nominal_stop = {restart + 3*conv_period - 0.1u}
.csparam moved_stop   = {restart + 2*conv_period - 0.1u}

* ---------------------------------------------------------------------------
* Bridge, at +FS from the restart of conversion 2
* ---------------------------------------------------------------------------
Vsig     vsig 0 pwl(0 0 {restart+2*conv_period+0.1u} 0 {restart+2*conv_period+1.1u} {full_scale})
XBRIDGE  vdd 0 inp inn vsig fixture_bridge

* ---------------------------------------------------------------------------
* Conversion reset, range and enable
* ---------------------------------------------------------------------------
Vconv   conv_source   0 pulse(0 {vdd_logic} {conv_edge} 0.2n 0.2n {20*clock_period} {conv_period})
Ven     en_source     0 pwl(0 0 5u 0 5.2u {vdd_logic})
Rconv   conv_source   conv   1k
Rrange  range         0      1k
Ren     en_source     en     1k

.include benches/circuit_harness.spice

* reltol = 2e-3 moved no sample by more than 0.11 dB and saved 16 % of the
* timepoints (design notes, item 32).
.options method=gear reltol=2e-3 trtol=30 abstol=1e-10 vntol=1e-5 rshunt=1e12

.control
save outp outn inp inn vdd xdut.xamplifier.m0

* ---------------------------------------------------------------------------
* Corner's supply: zero input in both DEM states, then +FS
* ---------------------------------------------------------------------------
* Each reading is the mean of the output or input difference at the ADC's
* two samples, 0.2 us before the end of each half-period.
tran 2u $&nominal_stop
let output_difference = v(outp) - v(outn)
let input_difference  = v(inp) - v(inn)
let output_reading = vector(3)
let input_reading  = vector(3)
let k = 0
while k < 3
  let first_sample  = restart + k*conv_period + half - lead
  let second_sample = first_sample + half
  meas tran out_first  find output_difference at=$&first_sample
  meas tran out_second find output_difference at=$&second_sample
  meas tran in_first   find input_difference  at=$&first_sample
  meas tran in_second  find input_difference  at=$&second_sample
  let output_reading[k] = (out_first + out_second)/2
  let input_reading[k]  = (in_first + in_second)/2
  let k = k + 1
end
let dem_first  = restart + half
let dem_second = dem_first + conv_period
meas tran supply     find v(vdd)                 at=$&dem_first
meas tran dem_state  find v(xdut.xamplifier.m0)  at=$&dem_first
meas tran dem_next   find v(xdut.xamplifier.m0)  at=$&dem_second
let pair_output    = (output_reading[0] + output_reading[1])/2
let pair_input     = (input_reading[0] + input_reading[1])/2
let full_scale_out = output_reading[2] - pair_output
let dem_toggled    = abs(dem_next - dem_state) gt supply/2
let ended          = abs(time[length(time) - 1] - nominal_stop) lt 1n

* ---------------------------------------------------------------------------
* Moved supply: zero input in both DEM states
* ---------------------------------------------------------------------------
* alter keeps the mismatch sample, because the netlist is not parsed again.
alter vdd  dc = $&moved_supply
alter vadc dc = $&moved_supply
tran 2u $&moved_stop
let output_difference = v(outp) - v(outn)
let input_difference  = v(inp) - v(inn)
let output_reading = vector(2)
let input_reading  = vector(2)
let k = 0
while k < 2
  let first_sample  = restart + k*conv_period + half - lead
  let second_sample = first_sample + half
  meas tran out_first  find output_difference at=$&first_sample
  meas tran out_second find output_difference at=$&second_sample
  meas tran in_first   find input_difference  at=$&first_sample
  meas tran in_second  find input_difference  at=$&second_sample
  let output_reading[k] = (out_first + out_second)/2
  let input_reading[k]  = (in_first + in_second)/2
  let k = k + 1
end
let dem_first  = restart + half
let dem_second = dem_first + conv_period
meas tran supply     find v(vdd)                 at=$&dem_first
meas tran dem_state  find v(xdut.xamplifier.m0)  at=$&dem_first
meas tran dem_next   find v(xdut.xamplifier.m0)  at=$&dem_second
let pair_output = (output_reading[0] + output_reading[1])/2
let pair_input  = (input_reading[0] + input_reading[1])/2
let dem_toggled = abs(dem_next - dem_state) gt supply/2
let ended       = abs(time[length(time) - 1] - moved_stop) lt 1n

* ---------------------------------------------------------------------------
* Figure
* ---------------------------------------------------------------------------
let gain_h = 100
let supply_change = supply - tran1.supply
let offset_change = (pair_output - tran1.pair_output)/gain_h - (pair_input - tran1.pair_input)
let psrr_db = 20*log10(abs(supply_change/offset_change))
let offset_change_uv = 1e6*offset_change
let nominal_output = tran1.pair_output
let moved_output = pair_output
let full_scale_out = tran1.full_scale_out

echo "# zero-input output $&nominal_output V at the corner's supply, $&moved_output V moved"
echo "# +FS step at the output $&full_scale_out V"
echo "# supply change $&supply_change V, input-referred offset change $&offset_change_uv uV"
* A missing vector makes a condition false, so every check below must hold
* for the figure to be printed.
if tran1.ended * ended
  if tran1.dem_toggled * dem_toggled
    if abs(supply_change - supply_step) < 1m
      if abs(full_scale_out/gain_h/full_scale - 1) < 0.02
        echo "psrr_db = $&psrr_db"
      else
        echo "# the +FS step does not reach the output at the nominal gain, no figure read"
      end
    else
      echo "# the supply did not move by the set step, no figure read"
    end
  else
    echo "# the DEM state did not toggle between the conversions of a pair, no figure read"
  end
else
  echo "# a run ended before its last sample, no figure read"
end
let timepoints = length(time) + length(tran1.time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
