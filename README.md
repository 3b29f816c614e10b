# Bolmira

Bolmira is a chopped indirect current-feedback instrumentation amplifier for
the piezoresistive bridge of a wearable blood-pressure patch, built as hard IP
on IHP SG13G2 with sg13_hv devices at 3.3 V. The input and feedback
transconductors are exchanged by dynamic element matching (DEM) at every
conversion reset, so a pair of conversions leaves a gain error of Δ²/2
instead of Δ, and the gain error stays below 0.25 % in both ranges without
trim. Range H has a gain of 100 for ±15 mV, range L a gain of 20 for ±75 mV,
and the differential output swings ±1.5 V around mid-supply into the sampling
capacitors of the next ADC.

## 1. Block diagram

The bridge signal and the voltage across the sense taps of the feedback
divider pass their choppers and the DEM multiplexer to two identical PMOS
pairs. The pairs fold their currents with opposite sign into an NMOS folded
cascode, whose output choppers sit on both the sink and the source side. A
Miller-compensated class-AB stage drives the outputs, and the rppd divider
between the outputs closes the loop.

    bridge ─▶ input chopper ─┐                    ┌─ folded_cascode ─┐
                             ├─ DEM mux ─▶ pair A ┤ sinks, output     │ X
    taps ─▶ range switches ─▶ feedback chopper ─┘ │ choppers, sources │
      ▲                              ─▶ pair B ───┘                   ▼
      │                                          output_stage (class AB, Miller)
      │                                                 │ OUTP, OUTN ─▶ ADC load
      └──────── feedback_divider (200 kOhm rppd string) ◀┘
    sequencer (CLK, CONV, RANGE, EN) ─▶ clock_driver ─▶ chopper, DEM, range, enable
    bias (IBIAS, enable) ─▶ every block      cm_loop (centre tap against VDD/2) ─▶ sources

The leaf blocks are one subcircuit each under spice/, the analog top is
spice/cfia.spice, and spice/bolmira.spice adds the sequencer of
rtl/sequencer.sv through ngspice's d_cosim with Verilator.

## 2. Results

The table gives each row of the specification and of the project with its
worst figure from the sign-off run of CI on revision 08e7a99
(`time bash .ci/run` on a clean clone, `signoff run` on each configuration),
which ended SIGNOFF PASS for all seven configurations, with three rows of
the project's own on the pending list. gm_core, feedback_divider,
output_stage, folded_cascode and cm_loop are simulated from their drawn and
extracted layouts, the divider with its coupling capacitance counted to
ground, and bias and clock_driver are schematics. The netlists of the rows
say "five blocks extracted, two schematics" for that. No figure yet comes
from a wholly extracted amplifier. The corners are tt (3.3 V, 27 C), slow
(ss, 3.0 V, -20 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives).
Gain error and offset are over 10 mismatch samples a corner, given as the
worst of mean ± 3σ, and the model rows over 3 samples a corner.
doc/datasheet.rst gives the same figures by range.

| Row | Limit | Worst figure | Netlist | Status |
|---|---|---|---|---|
| function_tt | ±0.25 % | -0.0046 % at tt, range H | five blocks extracted, two schematics | met |
| function | ±0.25 % | -0.035 % at fast, range H | five blocks extracted, two schematics | met |
| gain_error_h | ±0.25 % | -0.086 % at fast, 3σ | five blocks extracted, two schematics | met |
| gain_error_l | ±0.25 % | -0.037 % at fast, 3σ | five blocks extracted, two schematics | met |
| offset | ±40 µV | -10.1 µV at fast, 3σ | five blocks extracted, two schematics | met |
| inl_h | 500 ppm | 1.28 ppm at fast | five blocks extracted, two schematics | met |
| noise_h | 40 nV/√Hz | 34.51 nV/√Hz at fast | five blocks extracted, two schematics | met |
| phase_margin_h | 50° | 84.09° at fast | five blocks extracted, two schematics | met |
| phase_margin_l | 50° | 60.73° at fast | five blocks extracted, two schematics | met |
| phase_margin_cm | 50° | 52.55° at fast | five blocks extracted, two schematics | met |
| startup | 20 µs | 13.30 µs at tt | five blocks extracted, two schematics | met |
| supply_current | 300 µA | 168.7 µA at tt | five blocks extracted, two schematics | met |
| cm_gain_change (stretch) | 0.05 % | 0.039 % at tt | five blocks extracted, two schematics | met |
| gain_drift (stretch) | 10 ppm/°C | 3.19 ppm/°C at fast | five blocks extracted, two schematics | met |
| model_agreement | 0.05 % | 0.0069 % at slow | model, and transistors with five blocks extracted, two schematics | met |
| model_gain_error_h | ±0.25 % | -0.043 % at fast | model | met |
| model_gain_error_l | ±0.25 % | -0.016 % at fast | model | met |
| logic_bench | 0 | 0 failed checks | RTL | met |
| logic_reset | 0 | 0 unknown outputs | RTL | met |
| flow_setup | 0 ns | 499.09 ns | routed layout | met |
| flow_hold | 0 ns | 0.115 ns | routed layout | met |
| flow_route | 0 | 0 violations | routed layout | met |
| recovery | 20 µs | 5.92 µs at slow | five blocks extracted, two schematics | met |
| slow_ramp | 20 µs | -10.33 µs at slow | five blocks extracted, two schematics | met |
| power_down | 1 µA | 0.0047 µA at fast | five blocks extracted, two schematics | met |
| input_bias | 1 nA | 0.020 nA at tt | five blocks extracted, two schematics | met |
| input_impedance | 10 MOhm min | 21.08 MOhm at fast | five blocks extracted, two schematics | met |
| psrr | 80 dB min | 136.3 dB at tt | five blocks extracted, two schematics | met |
| full_scale_offset_h | ±0.25 % | +0.014 % at slow | five blocks extracted, two schematics | met |
| full_scale_offset_l | ±0.25 % | +0.036 % at slow | five blocks extracted, two schematics | met |
| model_gain_error_h_tt | ±0.25 % | -0.0054 % at tt | model | met |

The rows from recovery down are the project's own. Recovery releases the
amplifier from both outputs held at VDD, where the divider cuts off pair B,
and reads the settling time as the start-up row does. Slow_ramp ramps both
supplies over 1 ms with EN tied to the logic supply, so the sequencer leaves
reset halfway up the ramp, and counts the settling time from the end of the
ramp. The outputs follow VDD/2 up the ramp, so the figure is negative. The
same bench outside CI read -8.74 µs at fast before the output stage, the
folded cascode and cm_loop were drawn, and it stops at tt, where a level
shifter resolves from its power-up state while EN is low (signoff/pending,
design notes, items 27, 28 and 31). Power_down reads the VDD current with EN
low after a period of operation, including about 2 nA that the benches'
shunt conductance draws (design notes, item 33). Input_bias and
input_impedance read the input current and the differential input impedance
with chopping running (benches/input.sp), and psrr reads the supply
rejection over 3 mismatch samples at tt (benches/psrr.sp), because a circuit
without mismatch rejects the supply without limit. Full_scale_offset reads
the gain at full scale and 3.0 V with the chopper ripple of the 3σ total
offset of pairs, sinks and sources applied as a current between the folding
nodes. Model_gain_error_h_tt reads the model's range H gain error at tt
without samples, the row on which the planted divider fault is caught.

The gain rows are mostly systematic at the fast corner. The table gives the
mean and σ of the 10 transfer samples of each corner, with five blocks
extracted and two schematics.

| Row | tt mean, σ | slow mean, σ | fast mean, σ |
|---|---|---|---|
| gain_error_h | -0.009 %, 0.015 % | -0.007 %, 0.015 % | -0.041 %, 0.015 % |
| gain_error_l | -0.003 %, 0.009 % | -0.003 %, 0.009 % | -0.010 %, 0.009 % |
| offset | -0.1 µV, 3.2 µV | -0.0 µV, 3.1 µV | -0.2 µV, 3.3 µV |

The σ of both gain rows and of the offset are about two fifths lower than in
the CI run of e6349c9 (0.026 %, 0.013 % and 5.1 µV). A mismatch sample is
drawn by the order of the instances, and the extracted blocks hold many more
instances than their schematics, so these are other samples of every
device. The sinks of the folded cascode are also larger (design notes,
item 37).

The model (model/) computes the gain of each DEM state from Gm_A and Gm_B,
the loop gain and the divider ratio that one ngspice deck a sample measures
(benches/model.sp), and averages long records of DEM pairs with the chopper
ripple and seeded noise. The same deck measures the chopped transistor gain
of the same sample, and model_agreement is the larger difference of the two
ranges.

The pairs, tails and switches of gm_core are drawn by layout/gm_core.py
(doc/plots/gm_core_layout.png), and signoff/gm_core.toml signs off that
layout alone, with zero DRC errors, an LVS match, the planted layout fault
caught by LVS and the figures below. Δ = Gm_A/Gm_B − 1 is read at balance
on the extracted netlist over 10 mismatch samples at each corner.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Δ, mean − 3σ and mean + 3σ | −0.47 %, +0.50 % | −0.52 %, +0.56 % | −0.42 %, +0.45 % | ±1.7 % |
| Area | 15,619 µm² | | | |
| Extracted wiring capacitance | 618 fF | | | |

The rppd string of feedback_divider is drawn by layout/feedback_divider.py
(doc/plots/feedback_divider_layout.png) as an array of identical units with
common-centroid sense and outer sections, and signoff/feedback_divider.toml
signs off that layout alone, with zero DRC errors, an LVS match and its
ratio rows over 30 mismatch samples at each corner on the extracted netlist.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Rtotal/Rsense against 100, worst of mean ± 3σ | −0.052 %, +0.054 % | −0.052 %, +0.054 % | −0.052 %, +0.054 % | ±0.09 % |
| Rtotal/Rsense against 20, worst of mean ± 3σ | −0.029 %, +0.033 % | −0.029 %, +0.033 % | −0.029 %, +0.033 % | ±0.05 % |
| Area | 180,926 µm² | | | |
| Extracted wiring capacitance | 11,783 fF | | | |

The output stage, the folded cascode and cm_loop are drawn by their own
scripts in layout/ (pictures in doc/plots/), and each has its own
configuration of kind analog, with zero DRC errors, an LVS match and one
row over 30 mismatch samples at each corner on its extracted netlist. The
output stage's row is the quiescent current of an output branch, between
the current that keeps the output pole above 2 MHz and the current at which
the output PMOS leaves saturation at 3.0 V. The folded cascode's row is the
offset of its sinks referred to the input through one pair device, and
cm_loop's the error of the common mode that it sets against VDD/2, within
the 15 mV that the output swing at 3.0 V leaves (design notes, items 36 to
38).

| Figure | output_stage | folded_cascode | cm_loop |
|---|---|---|---|
| Row, worst of mean ± 3σ | 29.35 µA at slow, 44.07 µA at fast | +0.623 mV at fast | +11.00 mV at slow |
| Limit | 1.3 µA to 345 µA | ±0.87 mV | ±15 mV |
| Area | 9,250 µm² | 22,958 µm² | 13,495 µm² |
| Extracted wiring capacitance | 406 fF | 806 fF | 755 fF |

Without mismatch the common mode of the whole amplifier sits at -28.1 mV
from VDD/2 at fast, -9.5 mV at tt and +3.4 mV at slow, in the operating
points of the stability bench. cm_loop corrects a current error of the
folded-cascode branches with only 5 to 7 µA per volt a side, so the fixed
sources are sized to centre it over the corners (design notes, item 39).

The four planted faults were each caught in the same run: the output-stage
reference width drawn narrower in its layout script (supply_current,
597.0 µA), one range H sense unit of the divider drawn 10 µm longer in its
layout script (model_gain_error_h_tt, -0.637 %), a restart on the second CLK edge (logic_bench, 16,267 failed
checks) and a tap ring of gm_core tied to the other pair's tail (LVS).

The pending list holds three rows of the project's own, which signoff prints
and does not judge. slow_ramp-tt is the slow ramp at tt, which stops while
EN is low (above). ci-budget is the CI time below. cm-margin-spare says that
the common-mode phase margin at fast keeps 2.55° above its limit where the
plan wants 5°, after three recorded attempts (design notes, item 39). The
operating-point guesses are now settled on the five extracted blocks with
KLU in the settling runs (design notes, item 40).

With EN low, OUTP and OUTN are at high impedance. Pull-down switches on the
outputs were built and measured, and left out, because with them the
power-up ramps stopped where the level shifters of the clock driver resolve
from their undefined power-up state (design notes, item 33).

The eight crossings of process, supply, temperature and passives that the
locked corners leave out were run once on the schematic, without mismatch
samples, with the configuration signoff/crossings.toml. Their figures are in
the design notes, under the crossings of the specification's ranges. Every
figure met its limit, and the one bench that stopped there (recovery at fs,
3.0 V, 85 C) is kept as a row of that configuration, which CI runs and which
reads 5.41 µs with five blocks extracted.

`make bridge-long`, with conversions of 4096 CLK periods as the ADC runs
them, was run once on revision bef620b at the typical corner in range H,
with the schematic divider and the earlier bridge timing. It read a step
error of -0.0073 %, from 197,291 timepoints in 2,013 s of analysis. It was
not run again after the divider was drawn or the bridge timing changed.

The CI run took 36.8 minutes of wall time and 244.3 CPU-minutes of user
time on 8 cores. Its 30 transfer runs averaged 254 s of analysis, against
191 s on the review machine, where the budget is 170 CPU-minutes, so the
budget scaled to this run is 226 CPU-minutes, and CI is 8 % over it and 6.8
minutes over its 30 minutes of wall time. The CI run of e6349c9, with two
blocks extracted, took 30.6 minutes and 199.8 CPU-minutes, with transfer
runs of 198 s at the same number of timepoints. Of the three blocks drawn
since, cm_loop costs the transfer about a tenth more per timepoint, and the
output stage and the folded cascode nothing measurable (design notes, item
41). By ngspice's analysis time the largest items of this run are the 30
transfer runs (127 minutes), the start-up bench (12), the input bench (12),
the bridge (11), the slow ramp (8), the supply rejection (8), the recovery
bench (7) and the power-down bench (6). CI's time stays on the pending list.
These times vary from run to run with the load on the machine, by up to
43 % for the same bench between two CI runs.

## 3. Tools

The project needs the sign-off command `signoff`, which is installed on the
machine and is the project's sign-off. Only its last line SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list in signoff/pending, and CI prints that list. The project also uses
ngspice 45 with d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 kit under
$PDK_ROOT with its KLayout PCells and standard cells, OpenROAD-flow-scripts
under $FLOW_HOME with Yosys and OpenROAD, GNU make and Python 3 with numpy,
scipy, pytest, matplotlib and the klayout module.

## 4. Use

Two commands do all the set-up on a fresh machine. The first builds the
sequencer and runs the main job, the bridge bench at the typical corner in
both ranges, and prints its readings:

    make bridge

The second builds everything, runs the pytest suite of the measurement code
and the model, and then the whole sign-off, and prints the pending list:

    make test

CI runs `.ci/run`, which installs the Python packages, calls `make test` and
prints its wall and user time. `make signoff` runs every configuration in
signoff/ side by side and prints each report whole as its run ends:
bolmira.toml (the amplifier, kind models), gm_core.toml,
feedback_divider.toml, output_stage.toml, folded_cascode.toml and
cm_loop.toml (the drawn blocks, kind analog) and crossings.toml (the rows
kept from the crossings). The amplifier's two configurations take
their blocks, drawn layouts and benches from one included file,
signoff/common/amplifier.toml. `make bridge-long` runs the bridge bench
with conversions of 4096 CLK periods at the typical corner in range H, which
takes about 35 minutes and is not part of sign-off.

`make layout` writes the GDS of every drawn block into build/layout/, and
`make layout-plot` redraws their pictures. `make extracted` writes the
extracted netlist of every drawn block into build/extracted/ with `signoff
extract`, and the divider's netlist with its coupling capacitance counted to
ground, which the benches simulate.
`make nodesets` regenerates the operating-point guesses of the DC and ac
benches after a change to a block or a new layout key, from the netlists
that sign-off simulates. `make logic` runs the sequencer's self-checking
testbench and reset test in Icarus, and `make flow` takes the sequencer
through the kit's stock OpenROAD flow into build/flow/ (`make flow-plot`
redraws its picture). `make plots` redraws the datasheet's curves from the
run folders of a sign-off run.

## 5. Contents

The repository holds the following parts.

| Folder | Contents |
|---|---|
| spice/ | Leaf blocks, the divider generator, the analog top, the simulation top and the lumping of extracted coupling |
| layout/ | Layout scripts of the drawn blocks and their drawing module |
| rtl/ | Sequencer and its d_cosim wrapper |
| logic/ | Sequencer testbench, reset test and their script |
| flow/ | Stock-flow configuration, constraints and script of the sequencer |
| model/ | Python model of gain error and noise |
| benches/ | One ngspice deck for each bench of the specification |
| measure/ | Python that turns saved waveforms into readings |
| gmid/ | gm/ID tables of the hv devices and their generator |
| signoff/ | Sign-off configurations, their shared blocks and benches, locked limits and pending list |
| tests/ | pytest suite, its cases and the planted faults |
| doc/ | Datasheet, design review, design notes and sequencer description |
