Design review
=============

The plan was reviewed before any circuit was designed, and a second review of
the plan followed. Each finding below is a failing case worked by hand
through the plan. The table gives the fix and the run that covers it, with
the result of that run on the schematic. The results are those of the
whole ``signoff run`` of signoff/bolmira.toml in CI on 2026-12-20, unless a
row names a ``signoff sim`` run.

1. Findings of the first review
-------------------------------

The first review gave twelve findings, R1 to R12.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Range H rested on two small sense units, and the kit's rppd mismatch
       gave a 3σ ratio error of 0.29 %.
     - fatal
     - One 1 kOhm unit cell for every resistor, sense sections as
       series-parallel arrays of 4388 um² (H) and 14,262 um² (L).
     - transfer, gain_error_h and gain_error_l over 10 samples at every
       corner: met at every corner, worst 3σ -0.160 % (H) and -0.061 % (L),
       both at fast, after the cascode bias fix of design notes, item 11
   * - R2
     - The chopped gate capacitance behind the sense taps cost 0.15 % in
       range L.
     - fatal
     - 200 kOhm string, switches of at most 1 kOhm (505 Ohm at the slow
       corner).
     - transfer, gain_error_l: met at every corner, worst sample -0.052 %
       at fast
   * - R3
     - The DEM residual at ±75 mV is about three times Δ²/2.
     - serious
     - Pairs at gm/ID 14, tails of 160 um² at gm/ID 6.
     - transfer at range L full scale over mismatch at the slow corner:
       range L within -0.041 % to +0.013 % at slow. The model takes Gm_A and
       Gm_B as chords over ±full scale, and model_agreement is at most
       0.0045 % (slow) over 3 samples a corner in the CI run of edf5255.
   * - R4
     - The divider's distributed capacitance costs up to 33° in range L.
     - serious
     - R·C of each outer half is 129 ns, and the stability bench uses the
       drawn divider.
     - stability, phase_margin_l: 65.7° at tt, 66.1° at slow and 65.1° at
       fast, with the 4 pF common-mode lead capacitors of design notes,
       item 10, on the outputs
   * - R5
     - An averaged start-up measure could not show 20 us.
     - fatal
     - Settled at the first time after which the output matches its value
       whole chopper periods later within 15 mV, for the differential
       output and the common mode, with half of full scale applied.
     - startup: 11.8 us at tt, 10.6 us at slow and 11.2 us at fast, worst of
       both ranges
   * - R6
     - RANGE was ignored after power-up until the first CONV.
     - serious
     - The range register follows the pin while EN is low and until the
       first synchronised CONV.
     - startup in range L from power-up: at every corner the last chopper
       period reads gain times input in range L. logic_bench checks
       range_l against its reference model at every CLK period, through EN
       cycles and with both pin values: no failed check.
   * - R7
     - Conversions of 62.5 chopper periods leave the ripple in the reading.
     - serious
     - CONV period a whole multiple of 64 CLK periods, one sample at the end
       of each chopper half-period.
     - transfer (offset) and bridge: offset within -7.3 uV and +6.3 uV over
       30 samples, bridge within -0.049 % and -0.001 % at every corner
   * - R8
     - The model could not agree within 0.05 % without the divider ratio
       and gate loading of each sample.
     - serious
     - The model deck extracts both from the same sample.
     - model_agreement, 3 samples at each corner in the CI run of edf5255:
       at most 0.0045 % (slow), against 0.05 %. The deck prints both
       divider ratios and the gate term of each sample.
   * - R9
     - A bridge bench with an analog 1.6 MHz clock overruns CI.
     - serious
     - CLK is a digital clock into d_cosim. The whole-circuit edges still
       cost about 540 timepoints a half-period, so sign-off uses
       conversions of 256 CLK periods and ``make bridge-long`` runs 4096.
     - bridge: 13,065 to 14,001 timepoints and 149 s to 170 s of analysis
       time a run, six runs in sign-off
   * - R10
     - A CONV of 2 CLK periods ends before the sequencer acts.
     - minor
     - CONV is high for at least 20 CLK periods, and the restart comes 3 CLK
       periods after the CONV rising edge.
     - bridge with 20-period CONV pulses: the DEM gate toggled at every conversion in all six runs
   * - R11
     - The noise table counted 2 of 10 switch legs.
     - minor
     - Every gate-path switch at most 1 kOhm, bridge arms 10 um wide. rppd
       was checked to give 4kTR in .noise.
     - noise: 31.99 nV/√Hz at tt, 29.84 nV/√Hz at slow and 35.07 nV/√Hz at
       fast
   * - R12
     - The ripple is G·(VosA − VosB), which pushes full scale towards the
       rails at 3.0 V.
     - minor
     - Output stage linear from 0.65 V to 2.35 V at 3.0 V.
     - transfer at full scale at the slow corner: gain error -0.059 % to
       +0.042 % (H) and -0.041 % to +0.013 % (L) over 10 samples, so no
       sample clipped

2. Findings of the second review
--------------------------------

The second review gave five further cases. Each is kept with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - With both outputs at VDD, pair B is cut off, and a common-mode loop
       that at most doubles the sources cannot lift the folding cascode.
     - serious
     - The sense device of cm_loop takes one sixth of its tail at balance and
       the whole tail with the outputs high, so each source rises from 11 uA
       to 26 uA, above the 20 uA needed. The first operating point showed the
       latch (design notes, item 1).
     - Fixed. The recovery bench holds the gates of the four output devices
       at 0 V until 40 us, so both outputs and the gates of pair B sit at
       VDD, and then releases them in range H. The outputs settle 4.7 us
       after the release at tt, 5.8 us at slow and 3.9 us at fast, against
       the 20 us of the start-up row (row recovery of the project's
       configuration).
   * - 2
     - A start-up row passes an amplifier latched at a rail, and range H is
       not run.
     - serious
     - The start-up reading fails unless the last chopper period's mean
       differential output is within 2 % of gain times input and the common
       mode within 50 mV of VDD/2. The bench runs range L and then range H.
     - Fixed. startup checks the final state in both ranges, met at every
       corner.
   * - 3
     - The ripple budget leaves out the sinks and sources of the folded
       cascode.
     - serious
     - Sinks of 1280 um² at gm/ID 5 and sources of 128 um², so the sinks add
       about 90 mV (3σ) to the pairs' 150 mV. The transfer bench reads full
       scale over mismatch at 3.0 V. From the kit's mismatch figures and the
       gm/ID tables at ss and -20 °C, the 1σ offsets at the input are
       0.36 mV for each pair, 0.29 mV for the sinks and 0.17 mV for the
       sources, referred through a pair device of 150 uS. Their 3σ total is
       1.82 mV, a ripple of 182 mV in range H. The full_scale_offset bench
       applies it as a DC current of 136 nA between the folding nodes.
     - Fixed. The transfer bench at full scale and 3.0 V over 10 samples
       reads -0.059 % to +0.042 % in range H. A ``signoff sim`` run of
       full_scale_offset at the slow corner read a ripple of 186 mV (H) and
       50 mV (L), and gain errors of +0.011 % (H) and +0.035 % (L), against
       -0.007 % and -0.002 % without the offset (rows full_scale_offset_h
       and full_scale_offset_l of the project's configuration).
   * - 4
     - The whole-circuit rows pass with DEM or chopping dead.
     - serious
     - The bridge reading fails unless the DEM gate toggles at every
       conversion, the chopper gate has an edge every 20 us within 2 %, and
       the chopper is in phase 0 after every restart. No fixed mismatch draw
       is made, because the function rows run without samples.
     - Fixed. The checks passed in all six bridge runs, and a record with a stuck DEM gate or a chopper at half rate fails in the tests of the measurement code.
   * - 5
     - The ADC cannot know where the chopper restarts, so a conversion can
       hold an odd number of samples.
     - serious
     - The restart is 3 CLK periods after the CONV rising edge, and the ADC
       samples at the end of each chopper half-period counted from there, so
       every conversion holds the same number of samples in both phases.
     - Fixed. The bridge and transfer benches sample from the restart.
       Every bridge conversion holds four samples in each chopper phase and
       every transfer conversion two.

3. Findings of the review of the first whole circuit and of the plan's changes
------------------------------------------------------------------------------

The first whole circuit was reviewed against its netlists and its sign-off
run (W1 to W8), and the changes to the plan that followed were reviewed once
more (V1 to V5). The table gives each finding with the run that covers it.
Figures come from the CI run of revision 3ef3f3f on the extracted gm_core,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - W1
     - Range H gain error at the fast corner is two thirds systematic, from
       the finite loop gain that the folded-cascode headroom leaves, and a
       crossing at ff, 3.0 V and 85 °C is worse.
     - serious
     - The crossings of the specification's ranges are run with the
       shortest benches, and the transfer bench prints the gain of each DEM
       state, so the systematic and random parts are seen apart.
     - Crossings (design notes, item 19): the worst range H gain error
       without mismatch is -0.061 % at ff, 3.0 V, 85 °C with bcs passives,
       so the folded cascode was left as it is. transfer at fast over 10
       samples: mean -0.058 % and σ 0.025 % in range H, so the 3σ
       figure of -0.132 % is mostly systematic, and DEM states 0 and 1 read
       +0.021 % and -0.137 % on average
   * - W2
     - EN low left the output stage drawing up to 40 uA after operation.
     - serious
     - vbp_ab and vbn_ab of output_stage are clamped to their off rails
       while EN is low. Every other bias line already was.
     - power_down, project row of at most 1 uA: 2.1 nA (tt), 2.0 nA (slow) and 4.4 nA (fast), against
       10.5 uA (tt), 40.6 uA (slow) and 0.14 uA (fast) before the clamps
       (design notes, item 13)
   * - W3
     - An ADC that times its samples from an asynchronous CONV reads DEM
       pairs between +0.10 % and -0.23 %.
     - serious
     - The datasheet specifies CONV as launched from a CLK rising edge, the
       restart on the third CLK rising edge after it and the sampling
       instants counted from the restart.
     - logic_bench with CONV launched from CLK, at a fixed random phase and
       drifting, seed 1: no failed check of the restart on the third CLK
       rising edge or of one DEM toggle per CONV, over 1,752 restarts. The
       datasheet's timing section gives the CONV window and the sampling
       instants. The planted fault (restart on the second edge) is caught.
   * - W4
     - The DEM sequence breaks across an EN cycle.
     - minor
     - The datasheet gives the DEM state of the first conversion after EN
       and declares void the conversion that EN interrupts.
     - logic_bench checks DEM state 1 at the first restart after each of
       400 EN cycles (387 checks, no failure). The datasheet states that
       state and the void conversion.
   * - W5
     - The start-up reader accepts a record cut at a row boundary.
     - minor
     - Every reader is given the end time of its bench and fails on a short
       record.
     - pytest: for the transfer, bridge and start-up readers a record cut
       at a row boundary fails, as a direct call and from the command line.
       Every post command of signoff/bolmira.toml and signoff/crossings.toml
       passes the end time of its deck.
   * - W6
     - range_l stays unknown in Icarus until the third CLK edge with EN
       low.
     - serious
     - The datasheet states that EN must stay low for at least three CLK
       rising edges with CLK running.
     - logic_reset: no unknown output bit after exactly three CLK rising
       edges with EN low, with range_l still unknown after two.
   * - W7
     - Pairs A and B cannot share one N-well, because each pair's bulk is
       its own tail.
     - serious
     - gm_core is drawn as a cross-quad of four N-well islands, two a pair
       on the diagonals, each with its own tap ring tied to its own tail.
     - signoff/gm_core.toml: zero DRC errors, LVS match, and Δ at most
       -0.52 % to +0.56 % (slow) at 3σ over 10 samples against 1.7 %
   * - W8
     - The operating-point guesses were chosen by supply voltage, so a fast
       process at 3.0 V started from the slow corner's guesses.
     - minor
     - The guesses are generated for every corner of both sign-off
       configurations and picked by the kit's process parameters, the rppd
       sheet resistance, the supply and the bias scale, and a run at any
       other corner stops. The stability, noise, inl, cm and drift benches
       print no figure unless the outputs sit within 50 mV of VDD/2 and the
       differential output matches the input.
     - Every DC and ac bench at the three corners passed its check, and
       stability and noise at the eight crossings did too (design notes,
       items 17 and 19).
   * - V1
     - The gm_core row cannot see the placement, because the kit's mismatch
       has no term for position.
     - serious
     - tests/test_layout.py reads the GDS and checks that the centroids of
       A1, A2, B1 and B2, of the tails and of the tail cascodes coincide
       within one grid step, with a dummy at each end of every row. The
       planted layout fault ties the tap rings of the A islands to tailb.
     - pytest: the drawn layout passes, and copies with a translated
       island, a moved tail and a dropped dummy fail. signoff/gm_core.toml:
       LVS catches the planted fault.
   * - V2
     - A gate-loading term in the model's sampled gain would put range L
       0.042 % low.
     - serious
     - The model prints the term only to show it small.
     - model_agreement, as R8. The gate term, printed as a comment only, is
       0.030 % to 0.037 % in range L, and the model without it agrees with the
       chopped transistor gain within 0.0045 %. The planted fault (one range
       H sense unit at another length) moves model_gain_error_h to about
       -1.0 % in all 9 runs.
   * - V3
     - The CI budget did not hold once the model and the extracted core
       were added.
     - serious
     - A transfer conversion is one settling and one read chopper period
       (128 CLK periods), and the first restart comes 7 us after EN. A run
       at tt fell from 23,167 to 13,400 timepoints with the gain errors
       unchanged within 0.00002 %. .ci/run prints its wall and user time.
     - ``time bash .ci/run`` on a clean clone of edf5255, with the model,
       logic, flow and input benches and all four faults: 25.9 minutes of
       wall time and 147.7 CPU-minutes of user time
   * - V4
     - range_l needs three CLK edges, not two, before it is known.
     - serious
     - W6 states three edges.
     - logic_reset reads the outputs at exactly three edges: no unknown
       bit.
   * - V5
     - Crossing rows kept in CI with mismatch samples would break the
       budget.
     - serious
     - A crossing row runs only the bench that failed, at that crossing
       alone and without samples.
     - signoff/crossings.toml holds one row, recovery at fs, 3.0 V, 85 °C,
       one run of about a minute: 4.88 us in the CI run

4. Findings of the reviews of the drawn blocks and of the finished specification
---------------------------------------------------------------------------------

The plan for drawing every block and the macro was reviewed once (V6 to
V10), and the finished specification was reviewed against its netlists and a
CI run on a second machine (W9 to W12, of which W10 to W12 stand in section
5 with the runs that later covered them). V6 to V10 apply to each block as it
is drawn. gm_core, feedback_divider, output_stage, folded_cascode and
cm_loop are drawn, and bias, clock_driver and the macro cfia are still to
come. The table gives each finding with the run that covers it. Figures come
from the CI run of revision 08e7a99 with those five blocks extracted,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - V6
     - A planted fault on the schematic of a drawn block no longer reaches
       the simulated netlist.
     - serious
     - Done for feedback_divider: the range H sense unit fault draws the
       longer unit in layout/feedback_divider.py with the generator and
       netlist, and its build makes the extraction again
       (``make extracted``). Done for output_stage: the reference width
       fault draws both halves of XMRP1 narrower in
       layout/output_stage.py and in the schematic, and its build draws the
       layout again (``make layout``), from which signoff extracts the
       stage.
     - Both circuit faults caught in the CI run: model_gain_error_h_tt at
       −0.637 % with the longer unit drawn, and supply_current at
       597.0 µA with the narrower reference drawn.
   * - V7
     - The operating-point guesses name nodes that extraction removes.
     - serious
     - benches/nodeset.py settles the netlists that sign-off simulates and
       writes only their nets, and tests/test_nodeset.py fails on any guess
       that names a node of no bench netlist. Done for gm_core,
       feedback_divider, output_stage, folded_cascode and cm_loop. The
       settling runs use KLU, with which the run that had stalled at fs,
       3.0 V, −20 °C on the divider's extraction ends in 43 s (design
       notes, item 40).
     - pytest: every guess names a node, and a guess of a node inside a
       capacitor fails. ``make nodesets`` settled all 44 runs on the five
       extracted blocks without a repeat from zero. The stability and noise
       benches printed their figures at every corner in the CI run, which
       they do only with the outputs at VDD/2.
   * - V8
     - Block rows at their own 3σ fail by chance.
     - serious
     - Block rows run 30 DC samples. The divider's range H halves grew to 5
       by 5 units and its range L parts to 20 by 5. The folded-cascode sinks
       grew to 100.8 um by 21 um (2,117 um²), and cm_loop's reference
       resistors to 3 um by 720 um and its sense pair to twice its area
       (design notes, items 37 and 38). To come for bias and clock_driver.
     - signoff/feedback_divider.toml: ratio_h within −0.052 % and
       +0.054 % and ratio_l within −0.029 % and +0.033 % at every corner,
       against 0.09 % and 0.05 %. Sink offset at most 0.623 mV (fast)
       against 0.87 mV, cm_loop's error at most 11.00 mV (slow) against
       15 mV, and the output branch between 29.35 µA and 44.07 µA
       against 1.3 µA to 345 µA. Each keeps more than a fifth to spare.
   * - V9
     - The wiring between blocks would vanish from the locked rows.
     - serious
     - The loads of fbp, fbn and cm, the nets between the divider and the
       next blocks, moved from the divider's schematic into
       benches/wire_loads.spice, which cfia and the block-level benches
       instantiate and LVS never reads. crossings.toml has the divider's
       layout key. The loads of the outputs, folding nodes, X nodes, cmc
       and the cm_loop sense gate moved there with their blocks (V11).
       Bias keeps its loads until drawn, and the macro's margins come with
       the macro.
     - stability at every corner: 84.09°, 60.73° and 52.55° at fast for
       range H, range L and the common-mode loop, against 84.17°, 61.09° and
       54.68° in the CI run of e6349c9 with two blocks extracted. The
       common-mode margin keeps 2.55° above its limit, where 5° are wanted
       (design notes, item 39, and signoff/pending).
   * - V10
     - The CPU budget of the drawn blocks.
     - serious
     - The transfer run at tt was timed before the layout key of the
       divider, and of each block after it, landed. Magic's extraction with 2,300 coupling capacitors made
       ngspice's default solver take minutes for one operating point, so
       the divider is simulated from its extraction with the coupling
       counted to ground on both nets and the dummies left out (design
       notes, item 29).
     - Transfer at tt without samples: 109 s with the schematic divider,
       496 s with Magic's extraction, 309 s with it and KLU, 163 s lumped
       (design notes, item 29). Before their keys landed: 158.0 s with the
       output stage extracted and 154.2 s with the folded cascode against
       156.6 s, and 221.7 s with cm_loop against 197.5 s, at the same
       number of timepoints (design notes, item 41). The CI run of 08e7a99
       took 244.3 CPU-minutes and 36.8 minutes of wall time with five
       blocks extracted.
   * - W9
     - The whole-circuit transient runs only where the bench knows when EN
       is released.
     - serious
     - EN follows the logic supply in the ramp harness and crosses its
       threshold at half the ramp time at every corner, so the harness puts
       its breakpoints ahead of the sequencer's own edges from the ramp time
       (design notes, items 27 and 31). benches/slow_ramp.sp ramps both
       supplies over 1 ms with EN tied to the logic supply.
     - slow_ramp at slow: settled 10.33 us before the end of the ramp in
       the CI run of 08e7a99, with steps held to 0.25 us since the five
       blocks were extracted (design notes, item 42). Outside CI at tt the run stops at 463.5 us while EN is low, where the
       chopper level shifter resolves from its power-up state (design
       notes, item 28). It is a listed miss in signoff/pending. At fast the
       slow ramp read −8.74 us.

5. Findings of the review of the drawn divider and of the plan for the other blocks
-----------------------------------------------------------------------------------

The landing that drew feedback_divider was reviewed against its netlists, a
clean-clone CI run on the review machine and further whole-circuit runs
(W10 to W15), and the plan for the remaining blocks and the macro was
reviewed once (V11 to V15). The table gives the findings that the CI work
covers, with the run and result of each. V11, V14 and V15 came with the
output stage, the folded cascode and cm_loop, and W14, W15 and V13 come with
bias, the clock driver and the macro. Figures of W10 to W13 and V12 come
from the CI run of revision e6349c9 with gm_core and feedback_divider
extracted and five schematics, and those of V11, V14 and V15 from the CI
run of 08e7a99 with five blocks extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - W10
     - In power-down the outputs, the divider and the feedback gates float.
     - minor
     - Kept at high impedance, with the reason. Pull-down switches of 1 um
       by 2 um on onb held the outputs within 2 mV of VSS and moved no
       figure, but the power-up ramps then stopped where the level shifters
       resolve from their undefined power-up state (W14), so they wait for
       the shifters' defined state (design notes, item 33). The datasheet
       states the high impedance. The benches that hold EN low keep their
       shunt conductance, and the design notes give the nodes that need it
       and why.
     - power_down: 0.0045 uA at fast. Every bench that holds EN low ran to
       its end. With the switches, the slow ramp at slow stopped at 635.0 us
       in the CI run of 2ae8fe7, and a ramp with EN held low stopped at
       620.6 us, both of which ran without them.
   * - W11
     - CI takes 258 CPU-minutes on the review machine.
     - serious
     - The divider fault moved to a model row at tt without samples, the
       ramp harness puts its breakpoints on the sequencer's own edges, the
       input, bridge, start-up, recovery, slow-ramp and supply records are
       shorter, the supply rejection has a deck of its own, the transfer,
       bridge and supply-rejection transients run at reltol = 2e-3, and the
       configurations run side by side (design notes, items 30 to 32).
     - ``time bash .ci/run`` on a clean clone of e6349c9: 30.6 minutes and
       199.8 CPU-minutes, against 176 CPU-minutes scaled by its transfer runs
       (198 s against 191 s). Over its budget by 13 % and on the pending list,
       after three recorded CI runs.
   * - W12
     - An unexplained static offset in the model deck.
     - minor
     - Traced to the bench's own bridge, whose rppd arms carry mismatch
       (0.63 mV σ at zero signal). The transfer reading takes its intercept
       against the measured input, so the offset never enters a row. The
       model's operating-point check now leaves it out (design notes,
       item 34).
     - Model deck at tt, 3 samples: the bridge gave -933.6 uV, +356.3 uV and
       +243.7 uV, and what is left, -3.3 uV to +0.05 uV, agrees with the
       chopped offset within 0.3 uV.
   * - W13
     - Figures marked extracted come from a mostly schematic amplifier.
     - minor
     - The README's and the datasheet's tables name the blocks that were
       extracted for each figure, and keep "extracted" alone for the macro
       once it is extracted whole.
     - The README's and the datasheet's tables against the notes of the CI
       run, which gives every transistor row "met on the schematic" with
       five blocks simulated from their schematics.
   * - V12
     - The CPU target left no room for what follows.
     - serious
     - CI first comes down towards 170 CPU-minutes on the review machine.
       The slow ramp's time-out is set from its timed runs (7.3 and 6.6
       minutes at slow and fast, time-out 20 minutes). The slow ramp at tt
       in CI and the ramp with EN held low come with the level shifters'
       defined power-up state.
     - As W11. The slow ramp took 7.6 minutes at slow in the CI run, and
       -10.45 us.
   * - V11
     - The loads on nets between blocks sit in the block schematics.
     - serious
     - The loads of the outputs (100 fF each), the folding nodes (30 fF),
       xp_p and xp_n (20 fF), cmc (50 fF) and the cm_loop sense gate
       (20 fF) moved into benches/wire_loads.spice with the output stage,
       the folded cascode and cm_loop, and the stability and model decks
       instantiate it as cfia does (design notes, item 35). The five bias
       lines move with bias.
     - tests/test_wire_loads.py: no drawn block holds an ideal capacitor,
       every net of cfia and of both block-built decks carries the load it
       had before the move, and both decks have the instances of cfia.
       The stability bench gave the same margins to the fourth decimal
       before and after the move.
   * - V14
     - A fault on a lumped block would miss its own netlist.
     - serious
     - make/extracted.mk lumps every block whose cell names a lumped
       netlist, by one rule. The output stage is simulated from the layout
       that signoff extracts itself, so its fault draws the layout again
       (``make layout``). The kit's PCell library wrote its preprocessed
       modules under fixed names in the temporary folder, so two fault
       builds at once could read each other's files, and each drawing now
       has a folder of its own.
     - Both circuit faults caught in the CI run (V6). The five layouts
       drawn at once gave the same geometry as drawn one at a time.
   * - V15
     - The sinks as planned leave less than a fifth to spare.
     - minor
     - The sinks are 100.8 um by 21 um, 2,117 um², in four fingers of
       25.2 um, sized for the narrow-width effect of the drawn fingers
       against the bias diode (design notes, item 37).
     - signoff/folded_cascode.toml: at most 0.623 mV at fast against
       0.87 mV, 28 % to spare. The range L margin moved by at most 0.23°
       with the larger drain capacitance.

6. Findings after sign-off
--------------------------

One failing case was found after sign-off, outside the reviews. The table
gives it with its fix, and its result comes from the CI run of 08e7a99.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - D1
     - Tracking one or two CLK periods fails the gain error, and the
       datasheet gave no track.
     - serious
     - The datasheet gives the benches' 9.8 us track from VDD/2 (design
       notes, item 43).
     - transfer and bridge, gain rows met
