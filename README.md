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

The table gives each row of the specification with its worst figure from
two runs. The extracted column comes from the sign-off run of CI on
revision 3ef3f3f (`signoff run signoff/bolmira.toml`, SIGNOFF OPEN), in
which gm_core is simulated from its drawn and extracted layout. The
schematic column comes from `signoff sim signoff/bolmira.toml ... --schematic`
of every bench on revision d6338f6, with gm_core as its schematic. Its
benches differ from those of CI only in a step limit of 200 ns, which was
later replaced by breakpoints ahead of the sequencer edges (design notes,
item 16). In both, the other blocks are schematics with estimated wire
loads, and the corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C) and
fast (ff, 3.6 V, 85 C). Gain error and offset are over 10 mismatch samples
a corner, given as the worst of mean ± 3σ.

| Row | Limit | Schematic core | Extracted core | Status |
|---|---|---|---|---|
| function_tt | ±0.25 % | -0.00771 % at tt H | -0.00741 % at tt H | met |
| function | ±0.25 % | -0.0486 % at fast H | -0.0479 % at fast H | met |
| gain_error_h | ±0.25 % | -0.123 % at fast, 3σ | -0.132 % at fast, 3σ | met |
| gain_error_l | ±0.25 % | -0.065 % at fast, 3σ | -0.058 % at fast, 3σ | met |
| offset | ±40 µV | 12.51 µV at fast, 3σ | 16.26 µV at tt, 3σ | met |
| noise_h | 40 nV/√Hz | 35.07 nV/√Hz at fast | 34.99 nV/√Hz at fast | met |
| supply_current | 300 µA | 168.2 µA at tt | 168.4 µA at tt | met |
| startup | 20 µs | 11.79 µs at tt | 11.79 µs at tt | met |
| inl_h | 500 ppm | 1.739 ppm at fast | 1.717 ppm at fast | met |
| phase_margin_h | 50° | 85.16° at fast | 85.16° at fast | met |
| phase_margin_l | 50° | 65.2° at fast | 65.14° at fast | met |
| phase_margin_cm | 50° | 55.86° at fast | 55.66° at fast | met |
| cm_gain_change (stretch) | 0.05 % | 0.0391 % at tt | 0.0391 % at tt | met (stretch) |
| gain_drift (stretch) | 10 ppm/°C | 4.282 ppm/°C at fast | 4.232 ppm/°C at fast | met (stretch) |
| recovery | 20 µs | 5.74 µs at slow | 5.679 µs at slow | met |
| power_down | 1 µA | 0.00422 µA at fast | 0.00439 µA at fast | met |
| full_scale_offset_h | ±0.25 % | 0.0116 % at slow | 0.0119 % at slow | met |
| full_scale_offset_l | ±0.25 % | 0.0352 % at slow | 0.0352 % at slow | met |
| model, logic and flow rows | | not built | not built | pending |

The recovery, power_down and full_scale_offset rows are the project's own.
Recovery releases the amplifier from both outputs held at VDD, where the
divider cuts off pair B, and reads the settling time as the start-up row
does. Power_down reads the VDD current with EN low after a period of
operation. Full_scale_offset reads the gain at full scale and 3.0 V with
the chopper ripple of the 3σ total offset of pairs, sinks and sources
applied as a current between the folding nodes.

The pairs, tails and switches of gm_core are drawn by layout/gm_core.py
(doc/plots/gm_core_layout.png), and signoff/gm_core.toml signs off that
layout alone. The CI run of 3ef3f3f ended SIGNOFF PASS for it, with zero
DRC errors, an LVS match, the planted layout fault caught by LVS and the
figures in the table below. Δ = Gm_A/Gm_B − 1 is read at balance on the
extracted netlist over 10 mismatch samples at each corner.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Δ, mean − 3σ and mean + 3σ | −0.47 %, +0.50 % | −0.52 %, +0.56 % | −0.42 %, +0.45 % | ±1.7 % |
| Area | 15,619 µm² | | | |
| Extracted wiring capacitance | 618 fF | | | |

The eight crossings of process, supply, temperature and passives that the
locked corners leave out were run once on the schematic, without mismatch
samples, with the configuration signoff/crossings.toml. Their figures are in
the design notes, under the crossings of the specification's ranges. Every
figure met its limit, and the one bench that stopped there (recovery at fs,
3.0 V, 85 C) is kept as a row of that configuration, which CI runs and which
reads 4.88 µs on the extracted core.

The bridge records of the CI run at the typical corner are plotted in
doc/plots/bridge_step.png, which doc/plots/bridge_step.py generates from the
two bridge.dat files (`PYTHONPATH=. python3 doc/plots/bridge_step.py H L`).
The spikes are the chopper edges and the ADC sampling kicks.

Every unmet or unbuilt row is in signoff/pending with its reason. The CI run took 15.9
minutes of wall time and 101 CPU-minutes of user time on 8 cores, against a
budget of 200 CPU-minutes. A transfer run took 114 s to 146 s of analysis
time and 14,147 to 14,868 timepoints, a bridge run 150 s to 170 s and
14,230 to 15,346. These times vary from run to run with the load on the
machine.
The noise figure is an estimate from .noise of the amplifier with its
choppers held, as ngspice has no periodic noise analysis.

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
and then the whole sign-off, and prints the pending list:

    make test

CI runs `.ci/run`, which installs the Python packages, calls `make test` and
prints its wall and user time. `make signoff` runs every configuration in
signoff/: bolmira.toml (the amplifier, kind models), gm_core.toml (the drawn
gm_core, kind analog) and crossings.toml (the rows kept from the crossings).
`make bridge-long` runs the bridge bench with conversions of 4096 CLK periods
at the typical corner, which takes hours and is not part of sign-off.
`make nodesets` regenerates the operating-point guesses of the DC and ac
benches after a change to a block. `make layout` writes the GDS of gm_core
into build/layout/, and `make layout-plot` redraws its picture. `make logic`
runs the sequencer's self-checking testbench and reset test in Icarus, and
`make flow` takes the sequencer through the kit's stock OpenROAD flow into
build/flow/ (`make flow-plot` redraws its picture). `make plots` redraws the
datasheet's curves from the run folders of a sign-off run.

## 5. Contents

The repository holds the following parts.

| Folder | Contents |
|---|---|
| spice/ | Leaf blocks, the analog top and the simulation top |
| layout/ | Layout script of gm_core |
| rtl/ | Sequencer and its d_cosim wrapper |
| logic/ | Sequencer testbench, reset test and their script |
| flow/ | Stock-flow configuration, constraints and script of the sequencer |
| model/ | Python model of gain error and noise |
| benches/ | One ngspice deck for each bench of the specification |
| measure/ | Python that turns saved waveforms into readings |
| gmid/ | gm/ID tables of the hv devices and their generator |
| signoff/ | Sign-off configurations, locked limits and pending list |
| tests/ | pytest suite, its cases and the planted faults |
| doc/ | Datasheet, design review, design notes and sequencer description |
