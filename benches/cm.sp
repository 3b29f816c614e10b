* cm: gain change over the input common-mode range, range H
* ---------------------------------------------------------------------------
* cm.sp    Gain at 1.2 V and 1.7 V input common mode
* ---------------------------------------------------------------------------
* The gain is the mean over both chopper states and both DEM states, each a
* two-point DC transfer from zero to full scale. Each state is a circuit of
* its own, reset with its own operating-point guesses.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include benches/nodeset_cfia.spice

.param range_select = 0
.param chop_state   = 0
.param dem_state    = 0

Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}

* ---------------------------------------------------------------------------
* Input at a set common mode, 2 kOhm a side as the bridge
* ---------------------------------------------------------------------------
.param input_cm = 1.2
Vcm     cm_source 0 {input_cm}
Vsig    vsig 0 0
Bp      drive_p 0 v = v(cm_source) + v(vsig)/2
Bn      drive_n 0 v = v(cm_source) - v(vsig)/2
Rp      drive_p inp 2k
Rn      drive_n inn 2k

Vchop   chop_source   0  {chop_state*vdd_logic}
Rchop   chop_source   chop   1k
Vdem    dem_source    0  {dem_state*vdd_logic}
Rdem    dem_source    dem    1k
Vrange  range_source  0  {range_select*vdd_logic}
Rrange  range_source  range  1k
Ren     vdd_logic     en     1k

XDUT vdd 0 vdd_logic inp inn outp outn ibias chop dem range en cfia
Cload_p outp 0 4p
Cload_n outn 0 4p

.options reltol=1e-4

.control
* A failed analysis leaves the last plot current, and its vectors would be
* read again. Each analysis starts with no plots, and the sums are kept in
* the const plot.
let gains = vector(2)*0

* The figure is printed only from operating points that the circuit is meant
* to hold, with the outputs at mid-supply and the differential output at the
* nominal gain of 100 times the input within 2 % of full scale.
let common_error = 0
let output_error = 0

foreach chop 0 1
  foreach dem 0 1
    alterparam chop_state = $chop
    alterparam dem_state = $dem
    let slot = 0
    foreach common_mode 1.2 1.7
      alterparam input_cm = $common_mode
      reset
      destroy all
      dc vsig 0 15m 15m
      setplot const
      let gains[slot] = gains[slot] + 0.25*(dc1.outp[1] - dc1.outn[1] - dc1.outp[0] + dc1.outn[0])/(dc1.inp[1] - dc1.inn[1] - dc1.inp[0] + dc1.inn[0])
      let common_error = max(common_error, vecmax(abs(dc1.outp + dc1.outn - dc1.vdd))/2)
      let output_error = max(output_error, vecmax(abs(dc1.outp - dc1.outn - 100*(dc1.inp - dc1.inn))))
      let slot = slot + 1
    end
  end
end

let change = 100*abs(gains[1] - gains[0])/gains[0]
if common_error < 0.05 & output_error < 0.03
  echo "gain_change_pct = $&change"
else
  echo "# wrong operating point, common mode off by $&common_error V, differential output off by $&output_error V"
end
.endc
.end
