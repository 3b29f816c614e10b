Bolmira
=======

Chopped current-feedback instrumentation amplifier with DEM, IHP SG13G2

1. Description
--------------

Bolmira is an indirect current-feedback instrumentation amplifier for the
piezoresistive bridge of a wearable blood-pressure patch. It is hard IP on
IHP SG13G2, built from sg13_hv devices at 3.3 V. Range H has a gain of 100
for ±15 mV, range L a gain of 20 for ±75 mV, and the differential output
swings ±1.5 V around mid-supply into the sampling capacitors of the next ADC.

The bridge voltage passes the input chopper and the DEM multiplexer to one
PMOS pair, and the voltage across the sense taps of the feedback divider
passes the range switches, the feedback chopper and the same multiplexer to
a second, identical pair. The loop forces Gm_A·Vin = Gm_B·Vsense, so the
gain is (Gm_A/Gm_B)·(R_total/R_sense). At every conversion restart the
multiplexer exchanges the pairs, so the gains of two successive conversions
are G0(1+Δ) and G0/(1+Δ), and the mean of such a DEM pair leaves an error of
Δ²/2 instead of Δ. The gain error therefore stays below 0.25 % in both
ranges without trim, and the ratio of the two ranges is fixed.

The block diagram shows the signal path.

.. code-block:: text

    bridge ─▶ input chopper ─┐                    ┌─ folded_cascode ─┐
                             ├─ DEM mux ─▶ pair A ┤ sinks, output     │ X
    taps ─▶ range switches ─▶ feedback chopper ─┘ │ choppers, sources │
      ▲                              ─▶ pair B ───┘                   ▼
      │                                          output_stage (class AB, Miller)
      │                                                 │ OUTP, OUTN ─▶ ADC load
      └──────── feedback_divider (200 kOhm rppd string) ◀┘
    sequencer (CLK, CONV, RANGE, EN) ─▶ clock_driver ─▶ chopper, DEM, range, enable
    bias (IBIAS, enable) ─▶ every block      cm_loop (centre tap against VDD/2) ─▶ sources

The pairs fold their currents with opposite sign into an NMOS folded cascode
whose output choppers sit on the sink and the source side, so the offsets of
the pairs and of the cascode's current sources are modulated to the chopping
frequency of 25 kHz. A Miller-compensated class-AB stage drives the outputs,
and a continuous-time loop holds the output common mode at VDD/2. The
sequencer divides CLK by 64 to the chopper clock and toggles the DEM state at
each conversion restart.

2. Pinout and ports
-------------------

The IP has the ports below. Logic levels are those of VDD_LOGIC.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - Analog supply, 3.0 V to 3.6 V
   * - VSS
     - supply
     - Ground
   * - VDD_LOGIC
     - supply
     - 1.2 V supply of the sequencer and the level shifters, ±10 %
   * - INP, INN
     - in
     - Bridge outputs, common mode VDD/2 (1.2 V to 1.7 V at 3.3 V)
   * - OUTP, OUTN
     - out
     - Differential output, ±1.5 V around VDD/2, for a sampling capacitor of
       3 pF on each side. High impedance while EN is low
   * - IBIAS
     - in
     - Bias current of 2 µA, sunk from the pin into an NMOS diode
   * - CLK
     - in
     - 1.6 MHz master clock, rising edge active
   * - CONV
     - in
     - Conversion reset from the ADC (section 5)
   * - RANGE
     - in
     - 0 selects range H, 1 selects range L
   * - EN
     - in
     - 1 enables, 0 resets the sequencer and turns every current off

3. Operation
------------

The ADC runs conversions of a whole number of chopper periods (64·n CLK
periods) and starts each with CONV. It samples the differential output once
at the end of every chopper half-period, counted from the restart, and the
mean of the samples of one conversion is its reading. The chopper ripple,
which carries the offsets of both pairs, has opposite sign in the two halves
of every chopper period and cancels in each reading. The DEM state toggles at
every restart, and the mean of the readings of two successive conversions (a
DEM pair) is the amplifier's output, free of the Gm mismatch of the pairs to
first order.

The ADC resets each 3 pF sampling capacitor to VDD/2 and connects it to the
output for at least the second half of the chopper half-period before each
sample, as the sign-off benches do, and every figure of section 4 holds for
that. In those benches the reset switch is closed from 0.1 µs to 9.9 µs after
each chopper edge and the track switch from 10 µs after it to 0.1 µs before
the next edge, so each sample, taken 0.2 µs before that edge, follows 9.8 µs
of track. Each switch is a CMOS pair of a 10 µm NMOS and a 20 µm PMOS, both
0.45 µm long. With a track of one or two CLK periods the output has not
settled at the sample from the charge that it shares with the reset
capacitor, and the range H gain error fails its limit.

The noise figure of section 4 is an estimate from .noise of the amplifier
with its choppers held in one state, because ngspice has no periodic noise
analysis. The input impedance at the chopping frequency is that of the pair
gates switched by the choppers. The bridge source resistance divides with it,
so a bridge of 4 kOhm loses about 0.02 % of its signal at the amplifier's
pins.

4. Electrical characteristics
-----------------------------

Every figure below comes from the sign-off run of CI on revision 08e7a99
(``signoff run signoff/bolmira.toml``). The source column says which
netlist made it. In every transistor figure gm_core, feedback_divider,
output_stage, folded_cascode and cm_loop are simulated from their drawn and
extracted layouts, the divider with its coupling capacitance counted to
ground, while bias and clock_driver are schematics with estimated wire
loads, which the column gives as five blocks extracted. No figure yet comes
from a wholly extracted amplifier. Model means the Python model in model/, fed by block
simulations of the same mismatch sample. Each figure is the
worst over the corners tt (3.3 V, 27 °C), slow (ss, 3.0 V, −20 °C, wcs
passives) and fast (ff, 3.6 V, 85 °C, bcs passives), with the corner that
gives it. Figures over mismatch are the worst of mean ± 3σ of 10 samples
unless the conditions say otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Range H
     - Range L
     - Limit
     - Source
   * - Gain
     - Nominal
     - 100
     - 20
     -
     - Design
   * - Input range
     - Differential
     - ±15 mV
     - ±75 mV
     -
     - Design
   * - Gain error after DEM
     - Mean of both DEM states, ±full scale, mismatch
     - −0.086 % (fast)
     - −0.037 % (fast)
     - ±0.25 %
     - Five blocks extracted
   * - Gain error, mean and σ of 10 samples
     - Worst corner
     - −0.041 %, 0.015 % (fast)
     - −0.010 %, 0.009 % (fast)
     -
     - Five blocks extracted
   * - Gain error of the model
     - Long DEM-averaged records, 3 samples
     - −0.043 % (fast)
     - −0.016 % (fast)
     - ±0.25 %
     - Model
   * - Model against transistors
     - Same sample, absolute difference
     - 0.0069 % (slow), the larger of both ranges
     -
     - 0.05 %
     - Model, and five blocks extracted
   * - Pressure step error
     - Whole circuit with the sequencer, DEM pair after the step
     - −0.035 % (fast)
     - −0.0054 % (fast)
     - ±0.25 %
     - Five blocks extracted
   * - Gain error with the 3σ offset ripple
     - 3.0 V, slow
     - +0.014 %
     - +0.036 %
     - ±0.25 %
     - Five blocks extracted
   * - Input offset after chopping
     - DEM-averaged, mismatch
     - −10.1 µV (fast)
     -
     - ±40 µV
     - Five blocks extracted
   * - INL
     - Endpoint line, ppm of the 3 V output span
     - 1.3 ppm (fast)
     -
     - 500 ppm
     - Five blocks extracted
   * - Input noise density
     - 25 kHz, .noise with the choppers held, bridge included
     - 34.5 nV/√Hz (fast)
     -
     - 40 nV/√Hz
     - Five blocks extracted
   * - Phase margin
     - ADC load of 3 pF a side
     - 84.1° (fast)
     - 60.7° (fast)
     - 50°
     - Five blocks extracted
   * - Phase margin of the common-mode loop
     - ADC load
     - 52.6° (fast)
     -
     - 50°
     - Five blocks extracted
   * - Start-up time
     - From a 10 µs supply ramp, half of full scale
     - 13.3 µs (tt)
     - 13.0 µs (fast)
     - 20 µs
     - Five blocks extracted
   * - Recovery from both outputs at VDD
     - Release, range H
     - 5.9 µs (slow)
     -
     - 20 µs
     - Five blocks extracted
   * - Settling after a slow supply ramp
     - 1 ms ramp, EN tied to VDD_LOGIC, half of full scale, from the end of
       the ramp
     -
     - −10.3 µs (slow)
     - 20 µs
     - Five blocks extracted
   * - Supply current
     - 3.3 V, 27 °C
     - 168.7 µA
     -
     - 300 µA
     - Five blocks extracted
   * - Power-down current
     - EN low after operation, mean over 100 µs
     - 4.7 nA (fast)
     -
     - 1 µA
     - Five blocks extracted
   * - Input bias current
     - Chopping, mean of INP and INN
     - 0.020 nA (tt)
     -
     - 1 nA
     - Five blocks extracted
   * - Differential input impedance
     - Chopping at 25 kHz
     - 21.1 MOhm (fast)
     -
     - 10 MOhm min
     - Five blocks extracted
   * - Supply rejection at DC
     - Chopping, input-referred, 3 samples at tt
     - 136 dB (tt)
     -
     - 80 dB min
     - Five blocks extracted
   * - Gain change over input common mode
     - 1.2 V to 1.7 V at 3.3 V
     - 0.039 % (tt)
     -
     - 0.05 % (stretch)
     - Five blocks extracted
   * - Gain drift
     - −20 °C to 85 °C
     - 3.2 ppm/°C (fast)
     -
     - 10 ppm/°C (stretch)
     - Five blocks extracted

The input bias current, the input impedance, the supply rejection, the
power-down current, the recovery, the settling after a slow supply ramp and
the gain error with the offset ripple are the project's own rows, with the
limits that this table gives. The outputs follow VDD/2 up a slow ramp and
settle before it ends, so that figure is negative. It is signed off at the
slow corner. Outside CI it read −8.74 µs at fast before the output stage,
the folded cascode and cm_loop were drawn, and at tt the transient stops
while EN is low, where a level shifter resolves from its power-up
state (design notes, items 27, 28 and 31). The
supply rejection of a circuit without mismatch is not finite, so it is read
on mismatch samples. The power-down current includes about 2 nA that the
shunt conductance of the benches draws from VDD (design notes, item 33). A conversion at full scale in range H holds the input
at the pins 0.02 % below the bridge's open-circuit voltage, because of the
input impedance, and the gain error rows are read against the voltage at the
pins.

5. Timing
---------

All timing counts CLK rising edges. The ADC launches CONV from a CLK rising
edge (edge 0), the sequencer sees it on edge 1, and on edge 3 it restarts the
chopper in phase 0, toggles the DEM state and latches RANGE (the restart).
The ADC samples the output at the end of every chopper half-period counted
from the restart, that is 32·j CLK periods after it, before the chopper edge
of that instant. The sign-off benches take each sample 0.2 µs before the
chopper edge. The table gives the timing that the ADC and the system must
meet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - CLK frequency
     - 1.6
     - 1.6
     - MHz
   * - CONV rising edge after the launching CLK rising edge
     - 5
     - 615
     - ns
   * - CONV high time
     - 20
     -
     - CLK periods
   * - CONV period
     - 64·n
     -
     - CLK periods, n a whole number
   * - Restart after the launching CLK rising edge
     - 3
     - 3
     - CLK rising edges
   * - Sample j after the restart (end of half-period j)
     - 32·j
     - 32·j
     - CLK periods
   * - Track of the sampling capacitor before sample j, after its reset to
       VDD/2
     - 9.8
     -
     - µs
   * - RANGE set before the CONV rising edge of its conversion
     - 0
     -
     - ns
   * - EN low from an unknown state, CLK running (reset time)
     - 3
     -
     - CLK rising edges
   * - First CONV after EN rises, launched from CLK
     - 3
     -
     - CLK rising edges after EN

A CONV edge outside its window is taken one CLK edge early or late, and that
conversion then holds one CLK period more or less. An ADC that times its
samples from its own CONV instead of the restart then samples up to one CLK
period away from the chopper edges and reads a wrong gain, so CONV must be
launched from CLK.

EN low clears the chopper clock, the DEM state and the enable at once, also
with CLK stopped, and every current of the amplifier is turned off. OUTP and
OUTN are then at high impedance. The output devices are clamped off, and the
outputs, the 200 kOhm divider between them and the gates of pair B keep
only their charge and the leakage of the clamped devices, so the next stage
must not read them until the start-up time after EN has passed. While EN
is low and until the first restart after EN, the range register follows the
RANGE pin, so the gain range is right from start-up. The conversion that EN
interrupts is void. The first conversion after EN has DEM state 1, the
second state 0, and so on, so an ADC that averages DEM pairs starts a new
pair with the first conversion after EN. Where EN is not launched from a CLK
rising edge, the first CONV must be launched from edge 4 or later. The RANGE
synchroniser and the range register have no reset, because the range
register must follow the pin while EN is low. From power-up, EN must therefore
stay low for three CLK rising edges with CLK running before every output of
the sequencer is known.

6. Typical curves
-----------------

The curves come from the run folders of the same CI run at the typical
corner, with five blocks extracted, and ``make plots`` draws them with the
generators in doc/plots/.

.. figure:: plots/transfer_inl.png

   Range H transfer and INL against the endpoint line, DC, mean of both
   chopper states (inl bench).

.. figure:: plots/loop_gain.png

   Loop gains of range H, range L and the common-mode loop with the ADC
   load, chopper and DEM held in state 0 (stability bench).

.. figure:: plots/noise.png

   Input noise density of the amplifier with its choppers held, bridge
   included, range H (noise bench). The row reads it at the chopping
   frequency, where the density of the unchopped amplifier stands in for
   the white noise of the chopped one.

.. figure:: plots/bridge_step.png

   Pressure step through the whole circuit with the sequencer, range H
   above and range L below, with the ADC samples of the four conversions
   read (bridge bench).

.. figure:: plots/startup.png

   Start-up from the supply ramp in range L at half of full scale, with the
   settling time of the start-up row (startup bench).

7. Layout
---------

gm_core, the pairs with their tails and the sixteen transmission gates of
the choppers and the DEM multiplexer, is drawn by layout/gm_core.py from the
kit's PCells. The pairs form a cross-quad of four N-well islands, A and B on
the diagonals, each island holding half of both devices of its pair with
dummies at the row ends. The table gives the figures of its sign-off
(``signoff run signoff/gm_core.toml`` in the same CI run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 15,619 µm²
   * - Extracted wiring capacitance
     - 618 fF
   * - DRC
     - no error
   * - LVS
     - match
   * - Δ = Gm_A/Gm_B − 1 at balance, mean ± 3σ of 10 samples
     - −0.52 % to +0.56 % (slow), limit ±1.7 %

.. figure:: plots/gm_core_layout.png

   gm_core layout.

feedback_divider, the rppd string with its range switches and lead
capacitors, is drawn by layout/feedback_divider.py as an array of 58 by 11
identical 1 kOhm units in one orientation, each joined to the next by the
same Metal1 link. The five strings of the sense sections run through the
centre rows, the p half left of the centre line and the n half mirrored on
the right, with the cm tap at the centre. Each outer section is split into
two parts on opposite corners, so the centroid of the range H section, of
the whole range L section and of each outer section lies on the array
centre, and a dummy unit ends every row with a dummy row above and below.
The switches and the 4 pF lead capacitors sit below the array. The table
gives the figures of its sign-off (``signoff run
signoff/feedback_divider.toml`` in the same CI run), with the ratio rows on
its extracted netlist over 30 mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 180,926 µm²
   * - Extracted wiring capacitance
     - 11,783 fF
   * - DRC
     - no error
   * - LVS
     - match
   * - Rtotal/Rsense against 100, worst of mean ± 3σ
     - −0.052 % to +0.054 % (tt), limit ±0.09 %
   * - Rtotal/Rsense against 20, worst of mean ± 3σ
     - −0.029 % to +0.033 % (slow), limit ±0.05 %

The amplifier's benches simulate the divider from this extraction with every
coupling capacitance counted to ground on both of its nets and the dummy
units left out (spice/lump_coupling.py), because ngspice's default solver
needs minutes to order the matrix of Magic's 2,300 coupling capacitors and
.noise cannot run with KLU (design notes, item 29). The metal links
and crossings are not simulated, because the extraction is of capacitance
only. Worked by hand, they raise both gains by about 0.007 % and range L by
another 0.007 % (design notes, item 25).

.. figure:: plots/feedback_divider_layout.png

   feedback_divider layout.

output_stage is drawn by layout/output_stage.py as one half that is placed
twice, the second time mirrored about the block's centre line, so both
outputs have the same devices, Miller capacitors, nulling resistors and
wires. Each class-AB reference is drawn as two halves, one on each side of
the line. The table gives the figures of its sign-off (``signoff run
signoff/output_stage.toml`` in the same CI run), with the quiescent current
of the outp branch on its extracted netlist over 30 mismatch samples at each
corner, within the range that the output pole and the swing allow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 9,250 µm²
   * - Extracted wiring capacitance
     - 406 fF
   * - DRC
     - no error
   * - LVS
     - match
   * - Quiescent current of an output branch, mean ± 3σ
     - 29.35 µA to 31.72 µA (slow), 41.51 µA to 44.07 µA (fast), limit 1.3 µA to 345 µA

.. figure:: plots/output_stage_layout.png

   output_stage layout.

folded_cascode is drawn by layout/folded_cascode.py. The sinks take two
rows, A B B A over B A A B, and the cascodes, the fixed sources and the
controlled sources one A B B A row each, all with dummies at the row ends.
The output choppers of the sink and the source side sit in two rows between
the NMOS and PMOS devices, the right half the mirror image of the left. The
table gives the figures of its sign-off (``signoff run
signoff/folded_cascode.toml`` in the same CI run), with the sink offset
referred to the input through one pair device over 30 samples at each
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 22,958 µm²
   * - Extracted wiring capacitance
     - 806 fF
   * - DRC
     - no error
   * - LVS
     - match
   * - Sink offset at the input, mean ± 3σ
     - −0.605 mV to +0.623 mV (fast), limit ±0.87 mV

.. figure:: plots/folded_cascode_layout.png

   folded_cascode layout.

cm_loop is drawn by layout/cm_loop.py. The sense device and the reference
device are two and ten units of one size in a column, the sense units in
the middle and a dummy at each end, and the two 330 kOhm reference
resistors are eight series rhigh units each in one A B B A row. The table
gives the figures of its sign-off (``signoff run signoff/cm_loop.toml`` in
the same CI run), with the error of the common mode that the block sets
against VDD/2 over 30 samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 13,495 µm²
   * - Extracted wiring capacitance
     - 755 fF
   * - DRC
     - no error
   * - LVS
     - match
   * - Common-mode error, mean ± 3σ
     - −5.73 mV to +11.00 mV (slow), limit ±15 mV

.. figure:: plots/cm_loop_layout.png

   cm_loop layout.

The sequencer goes through the kit's stock OpenROAD flow on
ihp-sg13g2 (``make flow``) to a routed block of 57 standard cells on a die of
141 µm by 147 µm. At its slow and fast Liberty corners with a 5 % derate the
worst setup slack is 499.09 ns and the worst hold slack 0.115 ns, and no
violation is left after detailed routing.

.. figure:: plots/sequencer_layout.png

   Routed sequencer.

8. Verification
---------------

``signoff run`` judges every row of the specification and the project's own
rows on each configuration in signoff/. In the CI run of 08e7a99 the
amplifier, the crossings and the five drawn blocks (gm_core,
feedback_divider, output_stage, folded_cascode and cm_loop) each ended
SIGNOFF PASS. The list of open items (signoff/pending) holds three rows of
the project's own: the slow supply ramp at tt, which stops while EN is low,
the CI time, which is over its budget on the slowest machine seen, and the
common-mode phase margin at fast, which keeps 2.6° above its limit where
5° are wanted. The sequencer's testbench found no failed check against its
reference model, and the reset test no unknown output after three CLK
rising edges. Four planted faults were each caught: a wrong output-stage
reference width drawn in its layout script (supply current), one range H
sense unit of the divider drawn longer in its layout script (model gain
error of range H at tt), a restart on the second CLK edge (logic bench),
and a tap ring of gm_core tied to the other pair's tail (LVS).

The eight crossings of process, supply, temperature and passives that the
locked corners leave out were run once on the schematic without mismatch,
and met every row (design notes, item 19). They were not run again with the
blocks drawn, except the recovery row kept in signoff/crossings.toml. The
conversions of 4096 CLK periods that the ADC runs were simulated once,
outside sign-off, at the typical corner in range H with the schematic
divider, and read a pressure step error of −0.0073 %. The noise figure is an
estimate from .noise, and no periodic noise analysis was run. The mismatch
spread was not run at the crossings, and the sequencer's synthesised netlist
was not simulated.
