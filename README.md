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
the `signoff run` of this revision in CI on 2026-12-20, which ended SIGNOFF
OPEN. Every figure comes from the schematic, at the corners tt (3.3 V,
27 C), slow (ss, 3.0 V, -20 C) and fast (ff, 3.6 V, 85 C). Gain error and
offset are over 10 mismatch samples a corner.

| Row | Limit | Figure (schematic) | Status |
|---|---|---|---|
| function_tt, bridge step at tt | ±0.25 % | -0.0077 % (H), -0.0015 % (L) | met |
| function, bridge step at every corner | ±0.25 % | -0.049 % at fast, range H | met |
| gain_error_h | ±0.25 % (3σ) | -0.160 % (3σ at fast) | met |
| gain_error_l | ±0.25 % (3σ) | -0.061 % (3σ at fast) | met |
| offset | ±40 µV (3σ) | 12.5 µV (3σ at fast) | met |
| noise_h | 40 nV/√Hz | 35.1 nV/√Hz at fast | met |
| supply_current | 300 µA | 168 µA at tt | met |
| startup | 20 µs | 11.8 µs at tt | met |
| inl_h | 500 ppm | 1.7 ppm at fast | met |
| phase_margin_h | 50° | 85.2° at fast | met |
| phase_margin_l | 50° | 65.1° at fast | met |
| phase_margin_cm | 50° | 55.9° at fast | met |
| cm_gain_change (stretch) | 0.05 % | 0.039 % at tt | met |
| gain_drift (stretch) | 10 ppm/°C | 4.3 ppm/°C at fast | met |
| recovery (project row) | 20 µs | 5.8 µs at slow | met |
| model, logic and flow rows | | not built | pending |

The recovery row is the project's own. It releases the amplifier from both
outputs held at VDD, where the divider cuts off pair B, and reads the
settling time as the start-up row does.

The bridge records of that run at the typical corner are plotted in
doc/plots/bridge_step.png, which doc/plots/bridge_step.py generates from the
two bridge.dat files (`PYTHONPATH=. python3 doc/plots/bridge_step.py H L`).
The spikes are the chopper edges and the ADC sampling kicks.

The eight crossings of process, supply, temperature and passives that the
locked corners leave out were run once on the schematic, without mismatch
samples, with the configuration signoff/crossings.toml. Their figures are in
the design notes, under the crossings of the specification's ranges. The
one bench that failed there is kept as a row of that configuration, and CI
runs it.

Every unmet or unbuilt row is in signoff/pending with its reason. The whole
CI run took 22 minutes on 8 cores. A transfer run took 255 s to 299 s of
analysis time and 22,461 to 23,598 timepoints, a bridge run 149 s to 170 s
and 13,065 to 14,001. These times vary from run to run with the load on
the machine. The noise figure is an estimate from .noise of the
amplifier with its choppers held, as ngspice has no periodic noise analysis.

The pairs, tails and switches of gm_core are drawn by layout/gm_core.py,
and signoff/gm_core.toml signs off that layout alone with its own row. The
row is Δ = Gm_A/Gm_B − 1 at balance on the extracted netlist, over 10
mismatch samples at each corner. Its run ended SIGNOFF PASS, with zero DRC
errors, an LVS match and the planted layout fault caught by LVS. The table
gives its figures.

| Corner | Mean of Δ | 3σ of Δ | Limit |
|---|---|---|---|
| tt | 0.017 % | 0.485 % | ±1.7 % |
| slow | 0.017 % | 0.541 % | ±1.7 % |
| fast | 0.016 % | 0.437 % | ±1.7 % |

The layout covers 15,619 µm² and carries 618 fF of extracted wiring
capacitance. The whole-circuit table above comes from the run before the
layout was drawn, with estimated wire loads in gm_core. Since then every
bench of signoff/bolmira.toml simulates the extracted gm_core, and the
whole sign-off has not been run again. Single runs at tt without mismatch
read a range H gain error of −0.0076 % (transfer, against −0.0079 % on the
schematic with its wire loads) and a range L phase margin of 65.7°
(stability, against 65.7°).
doc/plots/gm_core_layout.png shows the layout.

## 3. Tools

The project needs the sign-off command `signoff`, which is installed on the
machine and is the project's sign-off. Only its last line SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list in signoff/pending, and CI prints that list. The project also uses
ngspice 45 with d_cosim, Verilator, the IHP SG13G2 kit under $PDK_ROOT with
its KLayout PCells, GNU make and Python 3 with numpy, scipy, pytest,
matplotlib and the klayout module.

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
into build/layout/, and `make layout-plot` redraws its picture.

## 5. Contents

The repository holds the following parts.

| Folder | Contents |
|---|---|
| spice/ | Leaf blocks, the analog top and the simulation top |
| layout/ | Layout script of gm_core |
| rtl/ | Sequencer and its d_cosim wrapper |
| benches/ | One ngspice deck for each bench of the specification |
| measure/ | Python that turns saved waveforms into readings |
| gmid/ | gm/ID tables of the hv devices and their generator |
| signoff/ | Sign-off configurations, locked limits and pending list |
| tests/ | pytest suite, its cases and the planted faults |
| doc/ | Design review, design notes and sequencer datasheet |
