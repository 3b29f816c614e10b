Design notes
============

Each entry is a design failure met while the first whole circuit was built,
with its cause and its fix. The runs named are ``signoff sim`` runs of one
bench on the schematic, at the typical corner unless another corner is
named, or operating points and ac runs of the deck that such a run of the
stability bench writes. Figures from the whole sign-off run in CI say so.

1. Outputs latched at VDD
-------------------------

The first operating point of the analog top had both outputs at 3.3 V. The
common-mode amplifier was a degenerated NMOS pair, and with the centre tap at
VDD its sense device went into triode behind 150 kOhm of degeneration. It
then passed only 4 uA, the controlled sources reached 19 uA, and pair B was
cut off by the divider, so the sinks held the folding nodes down. The fix is
an undegenerated pair of long devices, one fifth of the tail on the sense
side at balance and the whole tail when the outputs are high. Each source
then rises from 11 uA to 26 uA, above the 20 uA that pair A and the sinks
leave, and the outputs leave VDD.

2. Folded-cascode current cut at every chopper edge
---------------------------------------------------

The output choppers first ran on the break-before-make phases of the input
choppers. In the 35 ns gap the cascodes lost their sources, the sinks pulled
the folding nodes into triode, and each edge took about 300 timepoints to
settle. The output choppers now run on the inverted opposite phase, so they
make before they break and the cascode current never stops.

3. ADC load drawn with its terminals in the wrong order
-------------------------------------------------------

The sampling switches of the bench's ADC load were written with gate and
source exchanged, so each output fed a transistor whose source was the switch
phase. The outputs carried a signal-dependent load current, the DC transfer
of range H showed gain dips of 0.4 % near 5 mV, and the bridge bench read a
step 0.29 % low in range H. The switches now have drain, gate, source and
bulk in order. The gain dip is gone from the DC transfer.

4. Operating point of the whole circuit
---------------------------------------

Without guesses the operating point of the analog top fell back to gmin and
source stepping through the 294 divider cells and the latches of
clock_driver. One run took six minutes and some ended in a transient
operating point. The benches now give node guesses for the state they start
in, and solve the operating point at reltol = 1e-4, where it converges in
seconds.

5. Transient CPU time
---------------------

A chopped transient took 600 timepoints a half-period at about 20 ms each.
With the output choppers of note 2 and the transient at reltol = 1e-3 it
takes about 200 to 300. On a 200 us record, a run at reltol = 1e-3 and
trtol = 100 moved the settled samples by 11 uV at the output against a run at
reltol = 5e-4 and the default trtol, which is 0.001 % of full scale. The
transfer, bridge and supply benches run at reltol = 1e-3 and trtol = 30,
the start-up and recovery benches at reltol = 5e-4, and the DC and ac
benches at reltol = 1e-4.

6. Bridge bench too long for sign-off
-------------------------------------

The plan expected only chopper, DEM and sampling edges to break the time
step once CLK is a digital clock. In the whole circuit each of those edges
passes the dac_bridge, the 1.2 V buffer and the level shifters, and a
half-period took about 540 timepoints at 34 ms each. One run with
conversions of 4096 CLK periods would take 2.7 hours. The bench in sign-off
uses conversions of 256 CLK periods, which are legal for the ADC and still
hold whole chopper periods, and ``make bridge-long`` runs the 4096-period
conversions. With the later solver tolerances, one run of ``make bridge-long`` on
revision bef620b took 2,013 s of analysis in range H at tt, with 197,291
timepoints, about 385 a half-period.

7. Steps during start-up
------------------------

Transients that start from a supply ramp or from EN stopped with "timestep
too small" within a few microseconds, at the IBIAS pin or the supply node,
as long as the ADC load of note 3 was wrong and the supply had a 1 Ohm source
with 1 nF of decoupling. With the load corrected, an ideal supply and
reltol = 1e-4, the start-up bench ran the 10 us ramp in both ranges at tt
and slow. At the fast corner it still stopped at 26 us, at the first chopper
edge through the level shifters. At reltol = 5e-4 the start-up and recovery
benches run at every corner. After the bias change of note 12, the start-up
bench stopped at tt at 4.5 us at the IBIAS pin, which floated while EN was
low. The bias source of both benches now has a 1 GOhm output resistance, as
the PMOS mirror that it stands for has, and the bench runs at every corner. The benches that start from EN use a bias
source with compliance, because an ideal current source into an open switch
has no operating point.

8. Operating point of the DC and ac benches
-------------------------------------------

After the ADC load of note 3 was corrected, the operating point of the
enabled analog top no longer converged from a few hand-written node guesses.
The stability bench then opened each loop with a 1 GH choke and fed the test
signal through 1 F. Its operating point fell back to a transient one, in which
the 1 F capacitors held the gates at 0 V and both outputs sat at VDD, so the
loop gain never crossed 0 dB and no phase margin was read. Two changes fixed
it. benches/nodeset.py now settles the analog top in a transient at each
corner and in both ranges, and writes a guess for every node outside the
divider, one block for each corner. The stability bench keeps its loops
closed at DC and reads each loop gain from a voltage and a current injection
at the same point, so no choke or large capacitor enters the operating
point. Its operating point now converges directly at all three corners.

The inl, cm and drift benches sweep the input with ``dc``. Their ``op``
converges from the guesses, but the first point of each ``dc`` sweep still
reports a singular matrix at divider nodes and falls back to a transient
operating point. At the typical corner that fallback ends in the right state
(the inl endpoint slope is 99.96 in range H). Where it does not, the row has
no figure and stays on the pending list.

9. Step inside the last baseline sample
---------------------------------------

The pressure step was first applied at the CONV rising edge. The chopper
restarts three CLK periods later, so the last sample of the baseline
conversion already saw the step. The step is now applied at the restart.

10. Common-mode loop phase margin
---------------------------------

The first stability run that converged read a common-mode phase margin of
9.4° at 1.11 MHz at the typical corner, while the differential loops had
86° (range H) and 70° (range L). The common-mode tap sits in the middle of
the 200 kOhm divider, where the string's capacitance to substrate puts a pole
near 1 MHz, close to the crossover of the common-mode loop. A cap_cmim lead
capacitor from each output to the tap cancels that pole. With 2 pF a side the
margin was 49.7°, with 4 pF 57.5° and with 6 pF 57.8°, so the divider has
4 pF a side. The extra load on the outputs lowers the range L margin from
70.0° to 64.8°. With the bias of note 11, the whole sign-off run in CI
reads 59.1° (tt), 61.5° (slow) and 55.9° (fast) for the common-mode loop.

11. Cascodes of the folded cascode in triode
--------------------------------------------

Range H read a gain error of -0.27 % at the fast corner in the bridge bench,
and the transfer bench read every mismatch sample between -0.26 % and
-0.33 %. The DC loop gain of range H in the stability deck was 66.9 dB at tt
and 51.3 dB at fast, and the gain from the pair gates to the X nodes was
4110 at tt and 749 at fast. The cascode gates came from weak diodes of
1 um by 12 um, which put the PMOS cascode gates at VDD - 1.98 V and the NMOS
cascode gates at 1.33 V. The X nodes sit at the gate voltages of the output
devices, VDD - 0.85 V and 0.74 V at tt, so the PMOS cascodes had 0.08 V
across them at tt and 0.04 V at fast, and the NMOS cascodes 0.23 V and
0.09 V. Both were in triode. The PMOS diode is now 1 um by 5 um, which puts
the PMOS cascode gates at VDD - 1.49 V and leaves 0.39 V across the PMOS
cascodes at tt and 0.22 V at fast. The NMOS diode went first to 1 um by
6 um, and then to 1 um by 9 um for the reason of note 12. With both, the
gain to the X nodes is 20,600 at tt and 4050 at fast. With less headroom
for the sources, the release from both outputs at VDD takes 5.4 us at slow
instead of 2.8 us.

12. Unchopped offset from the NMOS cascodes
-------------------------------------------

With the NMOS diode at 1 um by 6 um, the folding nodes sat at 0.34 V and the
sinks close to triode. The whole sign-off run then read an offset of 53 uV
(tt), 47 uV (slow) and 59 uV (fast) at 3σ over 10 samples, against 7.6 uV
before. The NMOS cascodes sit after the sink-side chopper, so their
threshold mismatch is not chopped, and it reaches the X nodes through the
output conductance of the sinks. An operating point of the stability deck
with 1 mV in series with one cascode gate moved the differential output by
1.78 mV at tt with the 6 um diode, 0.26 mV with the 12 um diode and
0.44 mV with a 9 um diode, in both chopper states alike. The 9 um diode
keeps the sinks at 0.43 V (tt) and 0.49 V (fast), and the NMOS cascodes at
0.31 V and 0.17 V. The gain to the X nodes at fast, 4050, is close to the
5110 of an 8 um diode and well above the 2650 of a 10 um diode, where the
cascodes start to leave saturation.

13. Supply current with EN low
-------------------------------

After a period of operation, EN low left the amplifier drawing 10.47 uA at
tt, 40.58 uA at slow and 0.14 uA at fast, as the mean VDD current from 50 us
to 150 us after EN fell in the power_down bench. The class-AB references
vbp_ab and vbn_ab of output_stage are fed by diodes from current sources that
EN turns off, and they had no clamp. They floated where leakage and the
charge left from operation put them, and the floating pairs then conducted
between the clamped gates of the output devices. A minimum PMOS now holds
vbp_ab at VDD and a minimum NMOS holds vbn_ab at VSS while EN is low, and the
same bench reads 1.9 nA (tt), 1.8 nA (slow) and 4.2 nA (fast). The supply
bench reads 168.23 uA at tt and the stability bench 85.27° (H), 65.68° (L)
and 59.13° (common mode) at tt, with and without the clamps.

Every other bias line was already clamped (nbias, vbp_tail, vbp_src,
vbp_casc, vbn_casc and cmc). The gates left undriven by the amplifier while
EN is low are those on the outputs and the divider taps: pair B through the
feedback chopper and the sense device of cm_loop. Their sources hang on the
tails that EN turns off, so they carry no current wherever the outputs go.

14. Transfer bench over the CPU budget
--------------------------------------

The transfer bench ran 192 CLK periods a conversion, one settling and two
read chopper periods, after a first restart at 202 us, and took 23,167
timepoints and 194 s of analysis time at tt. With 30 such runs, CI would
exceed its 200 CPU-minutes once the model decks and the extracted core are
added. A noiseless transient repeats each chopper period exactly once
settled, so a conversion now holds one settling and one read chopper period
(128 CLK periods), and the first restart comes 7 us after EN rises. The same
run takes 13,400 timepoints and 129 s. The gain errors at tt without samples
moved from -0.007873 % to -0.007856 % (range H) and stayed at -0.001738 %
(range L). The offset stayed below 0.001 uV in both. In a run of two
mismatch samples at tt, on the netlist without the clamps of note 13 so that
both runs draw the same values, every gain error moved by at most 0.00004 %
and every offset by at most 0.002 uV.

15. N-well edge of the gm_core tap rings
----------------------------------------

The first drawing of gm_core failed the kit's DRC deck with 24 errors of
NW.e1. Each N-well reached 0.5 um beyond its tap ring, and in thick gate
oxide the kit asks for 0.62 um round an N+ well tie. Every well of the
script now reaches 0.7 um beyond its ring, and DRC finds no error.

16. Transients stopped at sequencer edges
-----------------------------------------

With the extracted gm_core in every bench, the first whole ``signoff run``
lost two of its 47 whole-circuit transients to "timestep too small": the
transfer bench at slow, sample 9, at the first restart (12.19 us), and the
recovery bench at tt at a chopper edge 5.9 us after the release. Each run
stopped 1 ns after a CLK edge at which a sequencer output changed, and
d_cosim reported that the analog time had fallen behind the co-simulation.
The co-simulated sequencer cannot step back. When an analog step that spans
such a CLK edge is rejected, the sequencer has already moved on, and the
retried steps then collapsed at the output edge 1 ns later. The same
recovery deck with the schematic gm_core passed that edge, so the extracted
core only moved where the steps fell. A tighter reltol of 2.5e-4 and an
iteration limit itl4 of 100 did not help.

Two fixes were tried in whole runs and each left one more such stop. A
breakpoint half a nanosecond after every chopper edge lost the start-up and
recovery benches at fast, on the schematic and on the extracted core alike,
and steps of at most 200 ns lost the transfer bench at tt, sample 3, at
612 us. The transfer, full_scale_offset, bridge, startup, recovery, supply
and power_down benches now include benches/sequencer_edges.spice, which puts
two breakpoints 5 ns ahead of every chopper edge, so each edge is crossed by
a short step. The four decks that had stopped in these runs (transfer at
slow, sample 9, and at tt, sample 3, recovery at tt and start-up at fast)
each ran to its end with these breakpoints in place of the fix that it had
stopped with. The transfer run of sample 3 at tt
takes 13,705 timepoints and 118 s of analysis time.

17. Operating-point guesses chosen by supply
--------------------------------------------

The guesses of the DC and ac benches picked their block by supply alone, so
a run of the fast process at 3.0 V started from the guesses of the slow
corner, and nothing showed that it settled in the right state. benches/nodeset.py
now settles every corner of both sign-off configurations and picks each block
by the kit's process parameters (sg13g2_hv_nmos_dphibo and
sg13g2_hv_pmos_dphibo), the rppd sheet resistance (rsh_rppd), the supply and
the bias scale. A run at a corner without a block stops at an unknown device
model. Note that ngspice checks subcircuit names and parameters in every
branch of ``.if``, and device models only in the branch taken, and that a
``.param`` inside a branch is not conditional.

The stability, noise, inl, cm and drift benches now check their operating
points. Each figure is printed only when both outputs are within 50 mV of
VDD/2 and the differential output is within 50 mV of zero (stability,
noise) or within 30 mV of 100 times the input over each sweep (inl, cm,
drift).

Without the inner nets of gm_core among the guesses, the operating point of
the stability bench needed gmin stepping and a transient operating point at
tt and slow, and the slow run had not ended after 13 minutes. Those nets stay
in the guesses.

18. Settling runs at fs, 3.0 V, -20 C
--------------------------------------

The first settling run at fs, 3.0 V, -20 C stopped with "timestep too small"
at the initial timepoint, at a divider node. At zero analog supply the ideal
bias source drives a pin whose switch is open, and the divider string floats
between output devices that are off. With the compliant bias source of the
start-up bench the same run took 8.4 minutes in gmin and source stepping
before a transient operating point. A run that fails is now repeated from
zero supplies without an operating point (``uic``), with both supplies
ramped and the compliant bias source, which took 24 s at that corner.

The first way is kept wherever it works. When every corner was settled from
zero, the guesses of the stacked gates in clock_driver (the ``mid`` nets)
came out up to 0.5 V away from those of the first way, and the operating
point of the stability bench at the slow corner and at ss, 3.0 V, -20 C with
bcs passives then failed after gmin stepping, source stepping and a transient
operating point. With the guesses of the first way both converge directly.

19. Crossings of the specification's ranges
-------------------------------------------

The corners of the sign-off table pair the slow process with 3.0 V and
-20 C and the fast process with 3.6 V and 85 C. The crossings below were
each run once, outside CI, on the schematic, with
``signoff sim signoff/crossings.toml BENCH --corner NAME -j 3`` for the
transfer, stability, noise, startup, recovery and supply benches, and with
no mismatch samples. The logic supply follows the analog supply, and the bias
scale follows temperature, as signoff/crossings.toml gives.

The crossings are defined in the following table.

=================  =======  ======  ======  ========  ==========
Crossing           Process  Supply  Temp.   Passives  Bias scale
=================  =======  ======  ======  ========  ==========
ff_3v0_hot_bcs     ff       3.0 V   85 C    bcs       1.15
ss_3v6_cold_wcs    ss       3.6 V   -20 C   wcs       0.85
ff_3v6_hot_wcs     ff       3.6 V   85 C    wcs       1.15
ss_3v0_cold_bcs    ss       3.0 V   -20 C   bcs       0.85
sf_3v0_cold        sf       3.0 V   -20 C   typical   0.85
sf_3v0_hot         sf       3.0 V   85 C    typical   1.15
fs_3v0_cold        fs       3.0 V   -20 C   typical   0.85
fs_3v0_hot         fs       3.0 V   85 C    typical   1.15
=================  =======  ======  ======  ========  ==========

The transfer bench gives the following gains and errors. Each gain is that
of one DEM state, averaged over the chopper, and without mismatch both states
agree to seven digits. The offset without mismatch is below 0.001 uV at
every crossing.

=================  =========  =========  =============  =============
Crossing           Gain H     Gain L     Gain error H   Gain error L
=================  =========  =========  =============  =============
ff_3v0_hot_bcs     99.93913   19.99732   -0.0609 %      -0.0134 %
ss_3v6_cold_wcs    99.99495   19.99977   -0.0050 %      -0.0011 %
ff_3v6_hot_wcs     99.95774   19.99825   -0.0423 %      -0.0087 %
ss_3v0_cold_bcs    99.99294   19.99959   -0.0071 %      -0.0021 %
sf_3v0_cold        99.99296   19.99955   -0.0070 %      -0.0023 %
sf_3v0_hot         99.97461   19.99891   -0.0254 %      -0.0054 %
fs_3v0_cold        99.99253   19.99956   -0.0075 %      -0.0022 %
fs_3v0_hot         99.96692   19.99863   -0.0331 %      -0.0069 %
=================  =========  =========  =============  =============

The other benches give the following figures. The noise is the estimate
from .noise of the amplifier with its choppers held. The supply current is
recorded only, because the specification gives it at the typical corner.

===============  ========  ========  ========  ============  =============  ========  ========
Crossing         PM H      PM L      PM CM     Noise         Start-up L, H  Recovery  Supply
===============  ========  ========  ========  ============  =============  ========  ========
ff_3v0_hot_bcs   85.1 deg  64.8 deg  55.6 deg  35.8 nV/rtHz  11.1, 11.3 us  4.0 us    194.4 uA
ss_3v6_cold_wcs  85.4 deg  66.5 deg  61.7 deg  29.1 nV/rtHz  11.5, 12.6 us  6.2 us    143.1 uA
ff_3v6_hot_wcs   85.5 deg  66.5 deg  60.8 deg  35.4 nV/rtHz  11.2, 11.7 us  4.4 us    194.6 uA
ss_3v0_cold_bcs  85.0 deg  64.7 deg  56.8 deg  29.6 nV/rtHz  10.4, 10.4 us  5.0 us    142.6 uA
sf_3v0_cold      85.1 deg  65.0 deg  59.3 deg  28.8 nV/rtHz  10.5, 10.5 us  5.1 us    141.7 uA
sf_3v0_hot       85.2 deg  65.5 deg  58.8 deg  36.7 nV/rtHz  11.3, 11.9 us  4.6 us    191.9 uA
fs_3v0_cold      85.2 deg  65.6 deg  58.7 deg  29.1 nV/rtHz  11.3, 12.4 us  5.2 us    142.0 uA
fs_3v0_hot       85.4 deg  66.1 deg  58.5 deg  37.0 nV/rtHz  11.1, 11.7 us  stopped   192.3 uA
===============  ========  ========  ========  ============  =============  ========  ========

Every figure that was read meets its limit, with the closest margins in the common-mode
phase margin (55.6 deg at ff_3v0_hot_bcs) and the noise (37.0 nV/rtHz at
fs_3v0_hot). The range H gain error without mismatch is largest at
ff_3v0_hot_bcs (-0.061 %), which agrees with the finite loop gain that the
folded-cascode headroom leaves at the hot, fast corners, and it is well inside
the limit, so the folded cascode and the bias were left as they are. The
mismatch spread of gain error and offset was not run at the crossings.

The recovery bench at fs_3v0_hot stopped 5.9 us after the release with
"timestep too small" at the gate of the switches that hold the output
devices, 1 ns after a sequencer edge, which is the failure of item 16.
With the breakpoints of that item and the extracted gm_core, the same
bench at that crossing reads 4.88 us
(``signoff sim signoff/crossings.toml recovery --corner fs_3v0_hot``). It
is kept as the one row of signoff/crossings.toml, which CI runs.

At sf_3v0_cold the operating point of the stability bench converged only
after gmin stepping and a transient operating point, and the outputs passed
the operating-point check.

The runs took 26.8 CPU-minutes for the eight transfer runs (191 s to 215 s of
analysis each), about 15 for start-up, 13 for recovery and supply together,
and under 3 for stability and noise together.

20. Operating points of the model deck in mismatch samples
----------------------------------------------------------

The model deck first held the ADC sampling capacitor with both of its
switches open in the static analyses, as the transfer bench does at time
zero. Without mismatch every operating point converged directly, but in the
three mismatch samples at tt most of them needed gmin stepping or a
transient operating point, and in sample 2 the operating point of range L
failed with "Transient op failed, timestep too small". The plate between
the two open switches has no DC path apart from their leakage. The
capacitor now tracks the output in the static analyses, and the same
sample ran every static analysis without gmin stepping in 26 s.

21. Opened loop of the model deck
---------------------------------

The model deck measures the pairs with the loop opened inside the deck.
With the feedback gates, the folding nodes and the outputs held at their
closed-loop values, the operating point fell back to a transient one, and
the X nodes settled 60 mV to 130 mV away from their closed-loop values.
Once the loop is open, the X nodes see only the balance of the cascode
currents. The hold values were also passed through ``echo``, which prints
six digits. The X nodes are now held as well, the hold values are set from
the saved vectors at full precision, and the operating point of the opened
loop converges directly, with less than 1 pA in the hold sources at zero
input in the mismatch samples at tt and slow.

The divider ratio was first read from closed-loop operating points at
±full scale. Started from the guesses of zero input, the first of them fell
back to a transient operating point in both ranges. The ratio is now read in
an ac analysis of the opened loop with the outputs driven and the taps
unloaded, which gives 100.00052 against 100.00100 from the chord of the two
operating points, a difference of 0.0005 %.

22. Transient of the model deck stopping at edges
-------------------------------------------------

The model deck drives the chopper, DEM and range from timed sources through
the kit's buffers. At reltol = 1e-3 its transient stopped with "timestep too
small" at the first DEM edge (80 us), where the chopper toggles too, at tt
without mismatch. At 5e-4 that run passed, but mismatch sample 1 at tt
stopped 44 ns after the range edge at 320 us, at the supply node, with a
1 Ohm supply and 1 nF of decoupling. With an ideal supply the same sample
passed at 5e-4 and stopped at 240 us at the IBIAS pin at 1e-3. The deck now
has an ideal supply, 1 pF at IBIAS as the transfer bench has, and runs its
transient at reltol = 5e-4.

23. Model deck stopping at the IBIAS pin
----------------------------------------

In the CI run of 2815a7b every model run of the clean circuit ended, but
under the planted divider fault the transient of mismatch sample 3 at the
slow corner stopped with "timestep too small" at the IBIAS pin, 52 ns after
the DEM edge at 480 us. A run that gives no value is no catch, so the fault
check failed. Run again on its own, the same deck stopped at the same time,
and passed with reltol = 2e-4, with reltol = 1e-3, or at 5e-4 with the
PMOS-mirror bias source of the other benches in place of an ideal current
source, all with the same gain errors within 0.00001 %. With the PMOS-mirror
source alone, one of the 18 runs of the clean and the faulted circuit at
three corners (three samples each, as in CI) still stopped at the IBIAS
pin, sample 3 of the faulted circuit at tt, 44 ns after the range edge at
320 us. With closed-loop breaks of 1 Ohm in place of 1 mOhm, three of the 18
stopped there, 44 ns to 52 ns after a chopper, DEM or range edge. The deck
keeps the PMOS-mirror source and its 1 mOhm breaks, and now runs its
transient at reltol = 2e-4, which costs about half as much CPU time again.
All 18 runs then ended. The model gain errors were unchanged, and the
agreement moved by less than 0.0002 %.

In the first CI run with conversions of 40 us (item 24) and the divider
extracted, mismatch sample 2 at the slow corner stopped at the IBIAS pin
49 ns after the chopper and DEM edges at 320 us, which start a ninth
conversion that the deck does not read. The deck now ends 0.1 us after its
last sample, at 319.9 us, and slow samples 1 and 2 then ran
(``signoff sim signoff/bolmira.toml model --corner slow --samples 2``), with
model agreements of 0.0028 % and 0.0071 %. In the next CI run every clean model run
ended, but under the planted divider fault fast sample 3 stopped at the
IBIAS pin 41 ns after the chopper and DEM edges at 200 us, and a run that
gives no value catches nothing. With 5 pF at the pin in place of 1 pF, and
with reltol = 1e-4 in place of 2e-4, the three fast samples under the fault
each ended (``signoff sim signoff/bolmira.toml model --corner fast --samples
3`` on a patched copy), reading -0.65 % to -0.72 % for range H either way,
in about 105 s and 129 s of CPU time a run. The deck keeps reltol = 2e-4
and takes 5 pF.

24. Transfer runs over the CPU budget of a slower machine
---------------------------------------------------------

A transfer run at tt took 251 s of analysis on this machine, with 14,580
timepoints, where the machine of the earlier CI runs took 120 s to 160 s.
A CI run here would have taken about 250 CPU-minutes, half of it in the 30
transfer runs. The output of a noiseless transient settles from a
full-scale step well within the first half-period, so the transfer, full-scale
offset and model decks now convert every 64 CLK periods, one chopper period
read whole, in place of one settling and one read period. The table gives
the gains of one run at each corner without mismatch samples, from
``signoff sim`` on revision 1dd87df (128 CLK periods) and on the next
revision (64 CLK periods), with the divider as a schematic and gm_core
extracted.

=======  ==============  ==============  ============  ============  ===========  ===========
Corner   H, 128 (%)      H, 64 (%)       L, 128 (%)    L, 64 (%)     Time, 128    Time, 64
=======  ==============  ==============  ============  ============  ===========  ===========
tt       -0.0072812      -0.0072635      -0.0015241    -0.0015241    251 s        109 s
slow     -0.0057374      -0.0057016      -0.0017078    -0.0017078    206 s        122 s
fast     -0.048763       -0.048711       -0.010145     -0.010145     225 s        112 s
=======  ==============  ==============  ============  ============  ===========  ===========

The gains differ by at most 0.00005 %, and a run has about 7,700 timepoints
in place of 14,200 to 14,600. The times are analysis times of runs made
while other simulations shared the machine, so they compare only roughly.
The model deck at tt without mismatch gave the same model gain errors
(-0.0070294 % and -0.0010324 %) and an agreement of 0.00050 % in place of
0.00067 %, in 77 s of CPU time in place of 129 s.

25. Series link of the drawn divider
------------------------------------

Every unit of the drawn divider is an rppd body of 6 um by 22.855 um with a
Metal1 head of 5.96 um by 0.30 um over the contact bar at each end. Units sit
7.0 um apart in rows of 58, all in one orientation, and each string runs
along a row with a link at alternating ends. The array has 11 rows. The
five sense rows run through its centre, each one string of a range L part, a
range H half, the other range H half and the other range L part, so that a
mesh step is a column. Two rows of each outer section lie above and below
them, and a whole dummy row closes the array at the top and the bottom. A
link is one Metal1 rectangle over the facing heads of two neighbours and the
1.04 um gap between them, 12.96 um long and 0.70 um wide (the head and
0.40 um beyond it), with no via. Each sense string ends at its lp or ln head
in an array of 20 Via1 instead of a half link, and the sense taps hp, cm and
hn are taken at link centres through Metal2 rungs that join the five strings
of a mesh step and carry no current when the strings match.

The link resistance is worked from the typical Metal1 sheet resistance of
110 mOhm/sq (135 mOhm/sq at most) in the SG13G2 Process Specification,
section 2.13. The gap is 1.49 squares, or 0.16 Ohm. The contact bar feeds
each head evenly along its length, so a head adds a third of its 8.5
squares, or 0.31 Ohm. A link is therefore 0.79 Ohm (0.97 Ohm at the largest
sheet resistance), 0.08 % of the 1 kOhm unit. Every unit carries one link,
half at each head, so every section grows by the same factor and neither the
range H nor the range L ratio moves. The same holds as the link's
temperature coefficient (3400 ppm/K against 170 ppm/K of rppd) changes that
factor with temperature.

Each outer section is drawn as two parts on opposite corners of the array,
so it holds wires that the sense sections do not have. The table lists them
with their typical resistance, taking 88 mOhm/sq for Metal2 to Metal4
(section 2.13) and 9 Ohm for each Via1 to Via3 (section 2.14). Lengths are
taken along the centre line of each wire.

=============================  =====================================  ==========
Wire in an outer section       Drawn                                  Resistance
=============================  =====================================  ==========
Crossing, upper section        Metal3, 12 um wide, 685 um             5.0 Ohm
Crossing, lower section        Metal4, 12 um wide, 713 um             5.2 Ohm
Vias at the crossing ends      24 of each layer, Via1 to Via2 or      1.5 Ohm,
                               Via3, both ends                        2.3 Ohm
Output drop, outp and outn     Metal2, 5 um by 87 um, 24 Via1         1.9 Ohm
Feed to the lp or ln strap     Metal2, 6 um by 25 um and 4 um by      1.5 Ohm
                               14 um, 24 Via1, and the strap's
                               5 um by 25 um down to the top string
Turn between rows, two each    Metal1, 5.96 um by 2.9 um              0.05 Ohm
=============================  =====================================  ==========

Against 95 units with one link each, the upper outer section holds 6.9 Ohm
more and the lower 7.8 Ohm more, since a turn and the crossing each replace
a link and the drop and the feed replace half links. Rtotal grows by
14.7 Ohm in 200.2 kOhm, and both gains rise by 0.007 %. The lp and ln straps
of Metal2, 5 um wide over a dummy column left and right of the sense band,
have 0.46 Ohm between strings. The string current enters each strap at the
top string and the range switch reads it at the bottom, so the tap lies
0.37 Ohm times the string current below the mean of the five string ends.
At both ends this lowers the range L sense voltage by 0.74 Ohm in 10 kOhm,
and the range L gain rises by another 0.007 %. The range H taps carry no
current, so range H sees only the outer sections. These figures are worked
by hand from the drawn lengths. The sign-off extraction is of capacitance
only, so no simulation holds them.

The range H halves are 5 by 5 units of 1 kOhm and the range L parts 20 by 5
units of 4 kOhm, 6,857 um2 and 34,283 um2 of rppd body for the range H and
the whole range L section. Halves of 4 by 4 and parts of 16 by 4 met their
ratio rows with no margin, and the kit draws rppd mismatch from size alone,
so a row met only at its own 3 sigma fails by chance. The sections grew until
each row holds a fifth of its limit to spare, at most 0.072 % in range H and
0.040 % in range L.

A ``signoff run signoff/feedback_divider.toml -j 2`` on the extracted layout,
with the estimated wire loads left out of the schematic, passes DRC and LVS
and gives an area of 180,926 um2 and 11,783 fF of extracted wiring
capacitance. It took 153 s of user CPU time and 86 s on the wall clock. The
table gives its ratio rows over 30 mismatch samples at each corner, as the
largest magnitude of the mean plus or minus 3 sigma, with the mean and sigma
of the samples. The figures come from the extracted layout with the kit's
mismatch model.

=======  ===========  ==========  ==========  ===========  ==========  ==========
Corner   H, 3 sigma   H, mean     H, sigma    L, 3 sigma   L, mean     L, sigma
=======  ===========  ==========  ==========  ===========  ==========  ==========
tt       0.0544 %     0.0012 %    0.0177 %    0.0326 %     0.0017 %    0.0103 %
slow     0.0542 %     0.0009 %    0.0177 %    0.0327 %     0.0018 %    0.0103 %
fast     0.0544 %     0.0012 %    0.0177 %    0.0326 %     0.0017 %    0.0103 %
=======  ===========  ==========  ==========  ===========  ==========  ==========

Both rows meet their limits of 0.09 % and 0.05 % with a fifth to spare.
With halves of 4 by 4 and parts of 16 by 4, the same configuration gave
0.0756 % and 0.0397 % at the worst corner, as this note gave them at
revision d5c678a.

26. Guesses on the extracted netlists
-------------------------------------

The guess generator settled the schematics, while sign-off simulates a drawn
block from its extracted netlist, which is flat and has no nodes inside
devices. benches/nodeset.py now settles, for each block, the netlist that
sign-off simulates. That is build/extracted/BLOCK.spice for a block with a
layout key in signoff/bolmira.toml, and the schematic otherwise. It stops
with a message when an extracted netlist is missing, and ``make nodesets``
first runs ``make extracted``, which calls ``signoff extract`` on the own
configuration of every drawn block. A guess is written only for a net of
those netlists, so a nested net of a drawn block comes out under its
flattened name (x1/n as x1_n). The guesses of the series node of each MIM
capacitor and of the thermal node of each resistor inside the kit's models,
ten at each corner, are left out. tests/test_nodeset.py fails on any guess
that names a node that a bench including the guesses lacks on the simulated
netlists.

Regenerated with gm_core extracted (``make nodesets NODESET_JOBS=2``, 38
minutes of wall time and 72 CPU-minutes on a shared machine), the other
guesses moved by less than 10 mV, apart from the ``mid`` nets of the stacked
gates in clock_driver at the slow corner and three crossings. The settling
runs at fs, 3.0 V, -20 C with range or chop high were again repeated from
zero. The table gives the stability and noise benches on these guesses,
each run by ``signoff sim ... --samples 0`` (the last three from
signoff/crossings.toml) on gm_core extracted and the
other blocks as schematics. Every operating point converged directly,
without gmin or source stepping and without a transient operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin H
     - Phase margin L
     - Phase margin CM
     - Noise, range H
   * - tt
     - 85.27°
     - 65.70°
     - 58.95°
     - 31.91 nV/√Hz
   * - slow
     - 85.37°
     - 66.16°
     - 61.33°
     - not run
   * - fast
     - 85.16°
     - 65.14°
     - 55.66°
     - not run
   * - ss_3v0_cold_bcs
     - 85.03°
     - 64.71°
     - 56.64°
     - not run
   * - fs_3v0_cold
     - 85.25°
     - 65.62°
     - 58.54°
     - not run
   * - ss_3v6_cold_wcs
     - 85.44°
     - 66.51°
     - 61.59°
     - not run

Once the divider had its layout key and its lumped extraction (item 25),
``make nodesets`` was run again. Its settling runs at fs, 3.0 V, -20 C with
range, chop and the base setting failed and were queued to repeat from zero,
and the one with DEM high ran for over 20 CPU-minutes without ending, so the
regeneration was stopped before it wrote any guess. The committed guesses are therefore those settled
with gm_core extracted and the divider as a schematic. They name no node
inside the divider, the divider's ratio and so every DC voltage outside it
are the same in both netlists, and the guess test passes on the lumped
extraction.

27. Breakpoints for any release of EN, and a slow supply ramp
-------------------------------------------------------------

The breakpoints of item 16 were counted from a CLK edge that each deck
named, the release of EN at 5 us or the first restart. The slow_ramp bench
ramps both supplies over 1 ms with EN tied to the logic supply through
1 kOhm, so EN crosses its threshold halfway up the ramp and the chopper edges
fall off that grid. With those breakpoints its run at the slow corner stopped
with "timestep too small" at node inp at 634.3 us.

A sequencer output can change only at a CLK rising edge, so
benches/sequencer_edges.spice now puts one breakpoint 5 ns ahead of every
CLK rising edge, from a repeated piecewise-linear source with one point a CLK
period. ngspice sets a breakpoint at each point of such a source and at each
of the four corners of a pulse. A first triangle pulse of zero width gave no
repeating breakpoints, because ngspice takes a zero pulse width as the whole
run. Its slow ramp at the slow corner stopped at 706.6 us, after d_cosim had
reported the analog time 40 ns behind the co-simulation at the CLK rising
edge of 640.94 us. No deck defines run_edge any more, and the ramp harness,
the power-down deck and the supply deck no longer define restart.

The transfer bench at tt without mismatch
(``signoff sim signoff/bolmira.toml transfer --corner tt --samples 0``, the
extracted gm_core and the schematic divider and other blocks, all runs on one
machine) gave the
timepoints, analysis times and figures of the following table. A pulse source
at the CLK period with 0.1 ns edges, which sets four breakpoints a period,
was measured as the alternative.

=============================  ==========  ========  ============  ============  ===========
Breakpoints                    Timepoints  Analysis  Gain error H  Gain error L  Offset
=============================  ==========  ========  ============  ============  ===========
Chopper edges, item 16         14,580      257 s     -0.007281 %   -0.001524 %   0.00018 uV
Every CLK rising edge, PWL     17,644      260 s     -0.007446 %   -0.001524 %   -6e-7 uV
Every CLK rising edge, pulse   49,730      672 s     -0.007446 %   -0.001524 %   -1.3e-6 uV
=============================  ==========  ========  ============  ============  ===========

The piecewise-linear source is kept. Its 21 % more timepoints cost 1 % more
analysis time in these runs. The range H gain error moved by 0.00017 %. With it, the start-up bench
at tt read 11.06 us in range L and 11.82 us in range H, the recovery bench
4.78 us, the supply bench 168.4 uA, the power-down bench 0.0021 uA and the
input bench 0.020 nA and 21.6 MOhm, each from one ``signoff sim`` run at tt
without mismatch. The recovery row of signoff/crossings.toml read 4.94 us at
fs_3v0_hot.

The slow_ramp bench holds CONV low, selects range L, applies half of full
scale (37.5 mV) and loads the outputs with the ADC load of the start-up
bench. benches/ramp_harness.spice takes the ramp time as a parameter, and
the bench sets rshunt = 1e12 because the outputs float while EN is low. The
settling time is counted from the end of the ramp and read over the 160 us
after it. The output common mode follows VDD/2 up the ramp, so the outputs
come within 15 mV of their final state before the ramp ends, and the figure
is negative. The row holds it at the slow corner. The runs
(``signoff sim signoff/bolmira.toml slow_ramp --corner CORNER --samples 0``,
extracted gm_core, schematic divider and other blocks) gave the following figures.

======  ====================  ==========  ========
Corner  Settling              Timepoints  Analysis
======  ====================  ==========  ========
slow    -10.00 us             22,986      303 s
tt      stopped at 463.6 us   5,938       115 s
fast    -8.57 us              25,052      572 s
======  ====================  ==========  ========

The run at tt stopped with "timestep too small" at node inp while EN was
still low, at a logic supply of 0.56 V. The same deck with the breakpoints of
item 16, or with none, stopped within 0.4 us of that time, so the
breakpoints are not its cause. A run without breakpoints that saved every
node, and so limited its steps to 0.8 us, passed that time and showed the
cause. The level shifters of
the clock driver come up between their states while the logic supply is
below the threshold of their hv NMOS pull-downs. The chopper shifter resolved
at 464.0 us and swapped p1 and p2. The EN shifter had come up with on high,
so the bias lines were live with EN low (nbias at 0.73 V to 0.82 V), and it
resolved near 488.1 us at a logic supply of 0.586 V. Runs of the deck at
reltol = 2e-4, at 1e-4, and at 2e-4 with steps of at most 0.25 us passed
464 us and stopped there.
Item 28 gives the one attempt to define their state at power-up.

With the divider simulated from its lumped extraction (item 25), the transfer
run at tt with one breakpoint a CLK period stopped with "timestep too small"
at node vdd at 172.19 us, within 1 ns after the restart of conversion 4,
where chop, DEM and range change together. After a single breakpoint
ngspice takes a tenth of its last step, which crossed the output edge 1 ns
after the CLK edge and was rejected. Two breakpoints 0.1 ns apart a period
keep the step across that edge short, and that run passed (16,347
timepoints, 336 s of analysis), but the chopper-edge breakpoints of item 16
gave the same run in 7,838 timepoints and 163 s. The benches that release EN
at a set time (transfer, full-scale offset, bridge, input, supply and power
down) therefore keep those breakpoints in benches/chopper_edges.spice, and
only the ramp harness (startup, recovery and slow ramp), whose EN follows
the logic supply, takes the two breakpoints of every CLK period from
benches/sequencer_edges.spice. With them the start-up bench at fast read
11.16 us and the recovery bench 4.29 us.

In the first CI run with them, the start-up bench at tt stopped with
"timestep too small" at node inp at 3.17 us, with VDD near 1 V and EN still
low. The same run with the chopper-edge breakpoints passed, and so did the
run with the new breakpoints and a shunt conductance on every node
(rshunt = 1e12), which the slow ramp already had for the nodes that float
while EN is low. The ramp harness now sets it for all three benches. Start-up
then read 10.93 us to 11.77 us at tt, 10.90 us at slow and 11.16 us at fast,
and recovery 5.96 us at slow and 4.28 us at fast, each from one run without
samples.

28. Level shifters powering up enabled
--------------------------------------

The latch of each level shifter is symmetric, so while the logic supply is
below the threshold of its NMOS pull-downs its state at power-up is set by
leakage and mismatch. In the slow ramp at tt the EN shifter came up with on
high, which turned the bias on with EN low, and the transient stopped where
the chopper shifter resolved (item 27).

One attempt made the PMOS that pulls out high half as strong as its partner
(l = 4 um against 2 um), so that every shifter would power up with out low.
The slow ramp at tt then settled 9.46 us before the end of the ramp
(``signoff sim signoff/bolmira.toml slow_ramp --corner tt --samples 0``,
extracted gm_core and divider, 24,921 timepoints, 467 s of analysis). At the
fast corner the same change stopped the slow ramp with "timestep too small"
at node xclk.xchop.inb at 940.94 us, and the start-up and recovery benches
at chop_low at 45.94 us, each 0.5 ns after a CLK rising edge, where the
unchanged circuit ran (slow ramp at fast, -8.74 us). The change was taken
back. The clock driver keeps its symmetric latches, the slow ramp at tt
remains a recorded miss, and the power-up state of the shifters is left for
the landing that draws the clock driver.

29. Extracted divider too slow for the default solver
-----------------------------------------------------

Magic's extraction of the drawn divider holds 656 rppd units, 198 of them
dummies with both heads and the substrate on vss, and 3,187 capacitors, of
which 2,301 couple two signal nets. ngspice's default solver (SPARSE 1.3)
spent 7.6 s ordering and 5.4 s factoring the matrix of one operating point of
the divider alone (the 4 by 4 version of 500 units), where KLU took 0.06 s
with the same ratios. In the whole circuit, one operating point and one
noise point of the noise bench at tt took 5.2 CPU-minutes, the inl bench
9.8, and the stability bench had not ended after 11. The noise analysis
cannot run with KLU ("Noise simulation is not (yet) supported with 'option
KLU'"), and the solver could not be switched inside one run.

The coupling network, not the size, makes the ordering slow. The same
divider netlist with every coupling capacitor counted to ground on both of
its nets was ordered in 0.1 s by SPARSE, and leaving out the dummies as well
in 0.04 s. spice/lump_coupling.py writes that netlist from Magic's
(``make extracted``), and signoff/bolmira.toml and signoff/crossings.toml
name it as the divider's extraction, which signoff matches against the
schematic and requires to hold at least half of Magic's capacitance. Counting
a coupling capacitor in full on both nets adds capacitance wherever the two
nets move together, as neighbouring string nodes do, so the string loads the
loop at least as much as drawn. The divider's own configuration keeps
Magic's netlist and runs its operating points with KLU.

The table gives one transfer run at tt without samples
(``signoff sim signoff/bolmira.toml transfer --corner tt --samples 0``, 64 CLK
periods a conversion, chopper-edge breakpoints) with each divider netlist.
The runs shared the machine with other simulations, so their times compare
only roughly.

============================  ==========  ========  ============  ============
Divider                       Timepoints  Analysis  Gain error H  Gain error L
============================  ==========  ========  ============  ============
Schematic                     7,855       109 s     -0.0072635 %  -0.0015241 %
Magic's extraction, SPARSE    7,849       496 s     -0.0072455 %  -0.0015119 %
Magic's extraction, KLU       7,849       309 s     -0.0072441 %  -0.0015119 %
Lumped, SPARSE                7,838       163 s     -0.0072332 %  -0.0014973 %
============================  ==========  ========  ============  ============

The schematic row is of the divider as first sized (range L parts of 12 by
3 units), Magic's rows of the drawn divider with range H halves of 4 by 4
units, and the lumped row of the 5 by 5 divider of item 25. At tt the stability bench with the lumped
divider read 84.27°, 61.56° and 58.62° for range H, range L and the
common-mode loop, against 84.27°, 61.59° and 58.78° with Magic's netlist
and KLU, in 23 s, and the noise bench read 31.909 nV/√Hz, as with Magic's
netlist, in 10 s.

30. Shared harness, a shorter input deck and shorter bridge conversions
-----------------------------------------------------------------------

The input, supply-rejection and power-down benches take their supply, bias
source, clock with its chopper-edge breakpoints, amplifier and ADC load from
benches/circuit_harness.spice. Each deck puts its bridge and its CONV, RANGE
and EN drive ahead of the include, so that a mismatch sample is drawn in the
order bridge, amplifier, ADC load, as in the transfer and bridge benches.
The amplifier's supply has 1 Ohm and 1 nF of decoupling, and the ADC load
has a supply of its own, so that Vdd carries the amplifier and its bias
current alone, as the power-down bench needs. The power-down bench keeps a
supply of its own for its bridge.

The transfer, bridge and supply benches keep their own lines, because the
harness would change their circuits. The transfer and bridge benches put
the ADC load on the amplifier's supply, and the supply bench has an ideal
source. The transfer's figures also move with the order of its lines alone.
Its deck with the bridge and the CONV, RANGE and EN drive moved ahead of the
supplies read the same gain errors at tt in the same 7,838 timepoints, and
an offset of 0.00048107 uV in place of 0.00048081 uV. The transfer deck is
unchanged, and its runs at tt without samples before and after the change
read -0.0072332 %, -0.0014973 % and 0.00048081 uV, each in 7,838
timepoints.

The input bench reads the bias current and the input impedance from four
conversions of 128 CLK periods in range H, zero input and +FS, each as a DEM
pair, in place of six, and the supply rejection has a deck of its own. The
input currents are integrated over one chopper period from the middle of a
half-period of the read period. Such a window must hold no restart, where
the DEM multiplexer switches, and no part of another conversion. The ADC
runs conversions of 64·n CLK periods, and n = 2 is the shortest that holds
the window, so the input bench keeps conversions of 128. Its run ends
0.1 us after the last sample, ahead of the chopper and DEM edges of the
next restart. The former deck, cut to these four conversions in this way
and otherwise unchanged, read 0.0202763 nA and 21.5784 MOhm at tt, the
figures of its six conversions to every printed digit, in 6,806 timepoints
in place of 10,343.

A first harness had the ideal supply of the power-down and supply benches.
With it the input bench read a bias current of 0.0197446 nA at tt,
0.0167894 nA at slow and 0.0144253 nA at fast, against 0.0202763 nA,
0.0184332 nA and 0.0131510 nA before, while the impedance moved by at most
0.022 %. At slow, the new deck with the former supply and ADC load, in the
harness's order of lines, read 0.0184332 nA, and with the 1 Ohm supply and
the ADC load on its own supply 0.0184273 nA. The supply impedance therefore
sets part of the reading, and neither the order of the lines nor the ADC's
supply does, so the harness keeps 1 Ohm and 1 nF. The power-down bench,
which had an ideal supply, reads within 0.4 % of its former figures with it.

benches/psrr.sp runs two transients of one mismatch sample, the first at
the corner's supply and the second after ``alter`` has moved Vdd and the ADC
load's supply by 100 mV towards the middle of the range. ``alter`` does not
parse the netlist again, so the sample is kept. Each transient reads one
DEM pair at zero input in conversions of 64 CLK periods read whole, as the
transfer bench does, and the first adds one conversion at +FS. The output
settles from start-up before the first sample, 27 us after EN, as in the
transfer bench, and each supply is read in a transient of its own, so no
settling from a supply step enters a reading. The figure is printed only if
both transients reach their last sample, DEM toggles between the
conversions of each pair, the supply moves by the set step within 1 mV, and
the +FS conversion reaches the output at the nominal gain within 2 %. That
conversion is in one DEM state, so it shows the gain within the DEM
mismatch. The row reads the new deck's psrr_db, at tt over 3 samples as
before.

A mismatch sample is drawn by the order of the instances in one run, so a
new deck draws other values for the same seed unless it keeps that order.
The supply-rejection deck keeps the input deck's order of bridge,
amplifier and ADC load, and its samples drew the same values. At the
corner's supply the zero-input output, which the bridge's imbalance
dominates, read 8.57302 mV, -2.73608 mV and 119.448 mV in samples 1 to 3,
against 8.57305 mV, -2.73615 mV and 119.449 mV in the input deck. Any other
order or set of instances in either deck would draw other values.

The input-referred offset change is the output change over the gain less
the input change, each of up to 36 uV, and it moved by 0.6 nV, 1.0 nV and
3.3 nV in the three samples, which is 0.06 uV to 0.33 uV at the output,
well below the solver's voltage tolerance of 10 uV. The figures moved by
-0.30 dB, +0.99 dB and +4.87 dB, and the worst sample, which the row
reads, from 135.656 dB to 135.358 dB, against a limit of 80 dB.

The bridge bench converts every 64 CLK periods in sign-off, one chopper
period read whole, as the transfer bench does. Its step at the restart of
conversion 2 and its reader are unchanged, and the post command reads two
half-periods a conversion. ``make bridge-long`` sets 4096 CLK periods and
was not run. Its reader's arguments still hold, because 128 half-periods of
20 us are one conversion of 4096 CLK periods, and the bench's own reader,
with two half-periods, refuses that record at the spacing of the DEM edges,
as the Makefile expects. Item 32 then moved the bridge's first restart and
its end, and the record ends given there follow.

The runs before the change are ``signoff sim signoff/bolmira.toml BENCH
--corner CORNER --samples 0 -j 1`` on revision 6ba25dd, with gm_core and
feedback_divider extracted and the five other blocks as schematics, and the
runs after are the same commands on the new decks. The supply rejection was
read without ``--samples``, which gives the row's 3 samples at tt, from the
input deck before and from the supply-rejection deck after. The following
table gives the figures of the input, supply-rejection and power-down rows.

=====================  ============  ============
Figure                 Before        After
=====================  ============  ============
input_bias_na, tt      0.0202763     0.0202965
input_bias_na, slow    0.0184332     0.0184273
input_bias_na, fast    0.0131510     0.0131821
input_impedance, tt    21.5784       21.5785
input_impedance, slow  21.9852       21.9846
input_impedance, fast  21.0649       21.0642
psrr_db, sample 1      135.656       135.358
psrr_db, sample 2      140.610       141.595
psrr_db, sample 3      142.410       147.278
idd_off_ua, tt         0.00216234    0.00215504
idd_off_ua, slow       0.00206431    0.00206242
idd_off_ua, fast       0.00448069    0.00446446
=====================  ============  ============

The bridge bench's step errors moved by at most 0.00026 %, in range H at
fast, where the limit is ±0.25 %. The table gives them for both ranges.

======  ============  ============  ============  ============
Corner  H before (%)  H after (%)   L before (%)  L after (%)
======  ============  ============  ============  ============
tt      -0.00736956   -0.00754213   -0.00120903   -0.00120729
slow    -0.00621863   -0.00624269   -0.00143176   -0.00142941
fast    -0.0479897    -0.0482483    -0.00870076   -0.00869988
======  ============  ============  ============  ============

The next table gives the timepoints and the analysis time of every run.
The power-down deck printed no analysis time before the change, so its
before column gives the user time of the whole ``signoff sim`` command,
which exceeded the analysis time by 5 s to 8 s in the runs after. The runs
shared the machine with other simulations, so their times compare only
roughly.

================  ==========  ==========  ========  ========
Run               Timepoints  Timepoints  Analysis  Analysis
                  before      after       before    after
================  ==========  ==========  ========  ========
input, tt         10,343      6,805       306 s     206 s
input, slow       10,198      6,686       245 s     164 s
input, fast       10,621      6,988       289 s     212 s
psrr, sample 1    10,477      4,760       266 s     159 s
psrr, sample 2    10,638      4,842       281 s     139 s
psrr, sample 3    10,351      4,703       310 s     137 s
bridge, tt, H     7,068       4,054       195 s     124 s
bridge, tt, L     7,180       4,092       227 s     156 s
bridge, slow, H   6,894       3,974       213 s     138 s
bridge, slow, L   6,996       4,016       207 s     150 s
bridge, fast, H   7,312       4,169       201 s     160 s
bridge, fast, L   7,402       4,204       210 s     170 s
power_down, tt    3,582       3,581       86 s      112 s
power_down, slow  3,475       3,470       98 s      82 s
power_down, fast  3,635       3,620       95 s      91 s
transfer, tt      7,838       7,838       244 s     254 s
================  ==========  ==========  ========  ========

The six runs that CI makes of the input and supply-rejection rows took
62,628 timepoints and 28.3 minutes of analysis before, and 34,784 and
17.0 minutes after. The six bridge runs took 42,852 timepoints and
20.9 minutes before, and 24,509 and 15.0 minutes after. Together the two
benches save about 17 of the 49 CPU-minutes that they took on this machine.

31. Breakpoints and record length of the ramp-harness benches
--------------------------------------------------------------

The ramp harness (startup, recovery and slow_ramp) put two breakpoints
0.1 ns apart 5 ns ahead of every CLK rising edge (item 27). ngspice restarts
its step after each from about 10 ps, so every CLK period cost about 17
timepoints where a quiet period costs one or two. The start-up bench at tt
took 13,575 and 13,326 timepoints for its two transients of 240 us, against
7,800 for the 332 us of the transfer run. The runs of these benches that CI
makes took 60.9 CPU-minutes of analysis in the runs below.

CONV stays low in these benches, so a sequencer output can change only at
the release, at the range latch and at the chopper edges. EN, and RANGE
where it follows the logic supply, reach the pin threshold at half the ramp
time at every corner, because the threshold is half of the corner's final
logic supply and the ramp ends at that supply. The ramp times of 10 us and
1 ms are even numbers of CLK periods, which puts the crossing on a CLK
falling edge. The reset synchroniser then releases the sequencer at the
second rising edge, 1.5 CLK periods after the crossing (5.9375 us and
500.9375 us), the chopper toggles every 32 periods from there, and range_l
takes RANGE one period after the release. The harness now derives run_edge
from ramp_time and includes benches/chopper_edges.spice with restart at the
same edge, adds one pair ahead of the range latch, and sets one timepoint a
quarter period after the crossing, because adc_bridge sees the crossing only
at an analog timepoint and would otherwise release the sequencer a period
late. benches/sequencer_edges.spice is removed, and
benches/chopper_edges.spice is unchanged.

The sequencer outputs were saved in one run of each deck below, the deck
that ``signoff sim`` writes with these breakpoints and records of 120 us,
before the settling breakpoints below were added, run by ngspice directly
with the outputs saved. The following table gives the instants at which they
crossed half of the logic supply. Every output edge came 1.1 ns to 3.5 ns
after the CLK rising edge that the scheme names, which is the 1 ns delay of
d_cosim and the output buffer, slower at a low logic supply. Each edge
therefore came at least 6 ns after its pair of breakpoints. No log reported
the analog time behind the co-simulation.

======================  ===========  ===========  ===========  ===================
Run                     EN crossing  enable       range_l      Chopper edges
======================  ===========  ===========  ===========  ===================
startup, tt             5.0000 us    5.9387 us    6.5637 us    5 from 25.9386 us
startup, slow           5.0000 us    5.9389 us    6.5638 us    5 from 25.9387 us
startup, fast           5.0000 us    5.9386 us    6.5636 us    5 from 25.9386 us
recovery, fs_3v0_hot    5.0000 us    5.9387 us    none         5 from 25.9386 us
slow_ramp, slow         500.000 us   500.9402 us  501.5652 us  28 from 520.9396 us
slow_ramp, fast         500.000 us   500.9387 us  501.5637 us  28 from 520.9386 us
======================  ===========  ===========  ===========  ===================

The range H transients of the start-up bench gave the same instants without
a range_l edge, and the chopper edges followed at 20 us intervals in every
run.

A settling time is read where the output enters its 15 mV band at about
20 mV/us, so 1 mV of integration error moves it by about 50 ns. With
breakpoints only at the sequencer edges the figures moved by up to 65 ns
(recovery at slow read 5.897 us against 5.961 us, start-up range H at tt
11.738 us against 11.771 us). The same decks at reltol = 1e-4 read 5.960 us
and 11.771 us, so the dense restarts of the earlier breakpoints had held the
integration error down. benches/settle_edges.spice therefore puts the pair
of breakpoints ahead of each of 16 CLK rising edges, from the release of the
sequencer in the start-up bench and from the release of the outputs in the
recovery bench, which brought every figure back to within 9 ns. The slow
ramp reads its figure on the supply ramp and does without them.

The slow_ramp bench at the slow corner then stopped with "timestep too
small" at node inp at 708.03 us. At that corner the chopper level shifter
followed the chopper rising edge at 520.94 us but none of the later edges,
and switched by itself at 708.18 us, when the logic supply reached 0.765 V,
with no breakpoint ahead of it. The steps of the slow ramp were up to 1 us.
Held to 0.5 us, as in the start-up and recovery benches, the run passed and
read the same figure. The same run showed the bias on (xdut.xamplifier.on at
VDD) from about 245 us, at VDD = 0.74 V, while EN was still low, which is
the power-up state of item 28 at the slow corner as well.

The records were cut short to check the record length. The settling figures
of the 240 us start-up and recovery records of the earlier runs, read with
the last chopper period of a record cut at 200 us, 160 us, 120 us and
100 us, agreed with those of the whole records to the six digits printed, at
tt, slow and fast. The slow ramp records cut at 1.12 ms, 1.08 ms and 1.06 ms
read the same -10.4469 us at slow and within 0.8 ns of -8.7433 us at fast.
The recovery records at fs_3v0_hot agreed in the same way. The start-up and
recovery benches now simulate 120 us (three chopper periods) and the slow
ramp two chopper periods after the ramp (1.08 ms). The --end arguments of
the three benches in signoff/bolmira.toml and signoff/crossings.toml and the
record length of doc/plots/startup.py follow.

Each run below is one ``signoff sim signoff/bolmira.toml BENCH --corner
CORNER --samples 0 -j 1`` (the recovery row at fs_3v0_hot from
signoff/crossings.toml) with gm_core and feedback_divider extracted and five
schematics, all on one machine that other simulations shared. The following
table compares the runs before the change with those of the final benches.
The start-up rows give range L and range H.

======================  ===============  ===============  ========  ========  =================  =================
Run                     Timepoints       Timepoints       Analysis  Analysis  Settling           Settling
                        before           after            before    after     before             after
======================  ===============  ===============  ========  ========  =================  =================
startup, tt             13,575, 13,326   4,115, 3,874     591 s     184 s     10.932, 11.771 us  10.932, 11.763 us
startup, slow           12,920, 12,678   3,450, 3,262     533 s     142 s     10.895, 10.898 us  10.894, 10.898 us
startup, fast           13,475, 13,252   3,884, 3,688     551 s     208 s     10.908, 11.164 us  10.908, 11.161 us
recovery, tt            13,457           4,061            249 s     109 s     5.033 us           5.036 us
recovery, slow          12,869           3,469            267 s     96 s      5.961 us           5.961 us
recovery, fast          13,381           3,848            310 s     103 s     4.285 us           4.281 us
recovery, fs_3v0_hot    13,146           3,863            311 s     98 s      5.222 us           5.222 us
slow_ramp, slow         46,237           15,908           841 s     435 s     -10.447 us         -10.447 us
slow_ramp, fast         48,258           17,843           882 s     398 s     -8.743 us          -8.743 us
======================  ===============  ===============  ========  ========  =================  =================

The rows that CI runs (start-up and recovery at three corners, the slow ramp
at slow and the recovery row of the crossings) took 60.9 CPU-minutes of
analysis before and 22.9 after. Breakpoints alone, on the records of 240 us
and 1.16 ms and without the settling breakpoints, took 435 s, 384 s and
388 s for the start-up bench at tt, slow and fast, 200 s, 153 s and 205 s
for recovery, 195 s for the recovery crossing and 509 s and 524 s for the
slow ramp at slow and fast, 41.1 CPU-minutes for the rows that CI runs. The
breakpoints therefore saved 19.7 CPU-minutes, and the shorter records with
the settling breakpoints 18.2 more. The analysis time fell less than the
timepoints, by 69 % against 70 % for the start-up bench at tt and by 48 %
against 66 % for the slow ramp at slow. Analysis times on this machine
varied by up to 15 % with its load, which was heavier during the runs before
the change. The decks of those runs of the start-up bench at tt and the
recovery bench at slow, run again at the end beside the final runs, took
551 s and 246 s against 591 s and 267 s, so the times before the change read
about 7 % high against those after it.

The slow ramp at tt with the final benches stopped with "timestep too small"
at node inp at 463.50 us, with EN low, where the chopper level shifter
resolves from its power-up state (items 27 and 28). It took 3,725 timepoints
and 72 s of analysis to that point.

32. CPU time of the sign-off run
--------------------------------

CI took 258 CPU-minutes of user time on the review machine at revision
6ba25dd, where the 30 transfer runs averaged 191 s of analysis, and must
come down to about 170 there, so that five more extracted blocks and the
slow ramp at a second corner still fit within 200. The transfer bench of
that revision at tt without samples took 197.6 s of analysis and 7,838
timepoints on this machine with nothing else running, against 199 s on the
review machine, so the two machines compare one to one. Items 30 and 31
shortened the input, bridge and ramp-harness benches. This item gives the
other changes and the whole run.

The planted divider fault reran model_gain_error_h at every corner and
sample where the row runs, nine model runs. A row of the project,
model_gain_error_h_tt, reads the same figure at tt without samples, and the
fault is aimed at it. ``signoff sim signoff/bolmira.toml model --corner tt
--samples 0`` read -0.00699 % on the clean circuit and -0.639 % with the
fault's patch applied to a copy and the extraction made again, against a
limit of ±0.25 %. The fault now costs one model run, and the row one run of
the clean circuit.

The transfer harness ran first at reltol = 2e-3 in place of 1e-3. The
following table gives the transfer bench at both tolerances, at tt without samples
and at slow and fast over mismatch samples 1 to 3, on the same netlists
(gm_core and feedback_divider extracted, five schematics) and so with the
same draws. The runs at 1e-3 at slow come from a CI run of revision 6ba25dd
that was stopped after them, and the others from ``signoff sim``.

=========  ===========  ===========  =============  =============  =============  ===========  ===========
Run        Timepoints,  Timepoints,  Gain error H,  Gain error H,  Gain error L,  Offset,      Offset,
           1e-3         2e-3         1e-3           2e-3           both           1e-3         2e-3
=========  ===========  ===========  =============  =============  =============  ===========  ===========
tt         7,838        6,530        -0.0072332 %   -0.0071020 %   -0.0014973 %   +0.0005 uV   -0.0023 uV
slow, 1    7,713        6,343        +0.0151572 %   +0.0151683 %   -0.0182926 %   -3.6857 uV   -3.6848 uV
slow, 2    7,833        6,525        +0.0125456 %   +0.0125259 %   +0.0166448 %   -1.7120 uV   -1.7140 uV
slow, 3    7,603        6,295        +0.0453873 %   +0.0454184 %   +0.0144741 %   -0.0055 uV   -0.0098 uV
fast, 1    7,648        6,436        -0.0234762 %   -0.0234742 %   -0.0275668 %   -3.1870 uV   -3.1871 uV
fast, 2    7,753        6,446        -0.0406054 %   -0.0406038 %   +0.0046993 %   -0.6134 uV   -0.6132 uV
fast, 3    7,626        6,357        +0.0040347 %   +0.0040793 %   +0.0066513 %   -0.0943 uV   -0.0887 uV
=========  ===========  ===========  =============  =============  =============  ===========  ===========

The looser tolerance took 16 % to 18 % fewer timepoints. The largest change
of a gain figure was 0.00013 %, range H at tt, and of an offset 0.006 uV.
Range L moved in no printed digit.

A second step to reltol = 4e-3 was measured on the same samples after the
switches of item 33 had moved their draws, against the runs at 2e-3 of the
CI run of revision 2ae8fe7 and one ``signoff sim`` run at tt. The table
gives it in the same way.

=========  ===========  ===========  =============  =============  =============  ===========  ===========
Run        Timepoints,  Timepoints,  Gain error H,  Gain error H,  Gain error L,  Offset,      Offset,
           2e-3         4e-3         2e-3           4e-3           2e-3           2e-3         4e-3
=========  ===========  ===========  =============  =============  =============  ===========  ===========
tt         6,256        5,145        -0.0071021 %   -0.0071000 %   -0.0014973 %   -0.0023 uV   -0.0002 uV
slow, 1    6,080        5,075        -0.0067103 %   -0.0067019 %   +0.0088879 %   -3.6848 uV   -3.6844 uV
slow, 2    6,240        5,151        -0.0272754 %   -0.0272601 %   -0.0190573 %   -1.7115 uV   -1.7072 uV
slow, 3    6,055        5,020        -0.0124307 %   -0.0124190 %   -0.0030567 %   -0.0091 uV   -0.0090 uV
fast, 1    6,158        5,034        -0.0452066 %   -0.0452042 %   -0.0003134 %   -3.1868 uV   -3.1872 uV
fast, 2    6,180        5,100        -0.0802962 %   -0.0802930 %   -0.0309293 %   -0.6133 uV   -0.6133 uV
fast, 3    6,140        5,049        -0.0537123 %   -0.0537063 %   -0.0109159 %   -0.0885 uV   -0.0884 uV
=========  ===========  ===========  =============  =============  =============  ===========  ===========

It took another 17 % to 18 % fewer timepoints. Gain error H moved by at most
0.000015 % and range L by at most 0.0000001 %, and no offset by more than
0.005 uV. The full-scale offset bench at slow, which shares the harness,
read +0.0121273 % and +0.0352566 % at 4e-3 against +0.0121188 % and
+0.0352566 % at 2e-3. In the CI run of revision f747807, without the
switches and so with the draws of the first table, three of the 30 transfer
runs at 4e-3 stopped with "timestep too small" at node vdd, tt sample 1 at
7.63 us, tt sample 9 at 92.23 us, 46 ns after the restart of conversion 2,
and fast sample 1 at 172.23 us, 46 ns after the restart of conversion 4. The
harness went back to 2e-3, and all 30 runs then ended (``signoff sim
signoff/bolmira.toml transfer`` on revision e6349c9), with the worst 3σ
figures -0.1291 % and -0.0505 % at fast and 16.25 uV at tt.

The transfer, full-scale offset and bridge runs now end 0.1 us after their
last sample, ahead of the chopper and DEM edges of the next restart, as the
model and supply-rejection decks do. The transfer at tt then took 6,262
timepoints in place of 6,530 and read the same figures to every printed
digit. The bridge bench now restarts the chopper 7 us after EN, as the
transfer bench does, in place of 37 us, and runs at reltol = 2e-3 too. The
table gives its step errors and timepoints with the 64-CLK conversions of
item 30, with the earlier restart and end, and with the looser tolerance as
well, each from one ``signoff sim`` run without samples.

=============  ==========================  ==========================  ==========================
Corner, range  Item 30                     Earlier restart and end     And reltol = 2e-3
=============  ==========================  ==========================  ==========================
tt, H          -0.00754213 %, 4,054        -0.00700110 %, 3,590        -0.00699492 %, 3,011
tt, L          -0.00120729 %, 4,092        -0.00120674 %, 3,820        -0.00120686 %, 3,214
slow, H        -0.00624269 %, 3,974        -0.00536636 %, 3,534        -0.00535785 %, 2,897
slow, L        -0.00142941 %, 4,016        -0.00142792 %, 3,759        -0.00142790 %, 3,095
fast, H        -0.04824830 %, 4,169        -0.04795870 %, 3,607        -0.04796110 %, 3,041
fast, L        -0.00869988 %, 4,204        -0.00869996 %, 3,848        -0.00870008 %, 3,239
=============  ==========================  ==========================  ==========================

The earlier restart moved range H at slow by 0.0009 %, about 11 uV of the
output step, which is the size of the solver's voltage tolerance, and every
other step error by less than 0.0006 %. The tolerance moved none by more
than 0.00001 %. ``make bridge-long`` keeps the same timing with conversions
of 4096 CLK periods, so its record now ends at 10,252.0875 us.

The supply-rejection deck at reltol = 2e-3 read 135.346 dB, 141.622 dB and
147.379 dB in samples 1 to 3, in place of 135.358 dB, 141.595 dB and
147.278 dB, with 16 % fewer timepoints, and runs at that tolerance. The
input deck does not. At 2e-3 its bias current read 0.0228 nA, 0.0217 nA and
0.0146 nA at tt, slow and fast, in place of 0.0203 nA, 0.0184 nA and
0.0132 nA, 11 % to 17 % higher, because the reading is a small difference
of integrated currents. It keeps 1e-3.

The supply bench averages the VDD current over one chopper period, from
60 us to 100 us, in place of three from 180 us to 300 us. One run at tt read
168.414 uA over the one period and 168.413 uA over the three, and the bench
now takes 1,899 timepoints in place of 5,449. The planted output-stage fault
reruns this bench.

``make signoff`` starts the four configurations side by side and prints each
report whole as its run ends, so the short configurations no longer add
their wall time to that of signoff/bolmira.toml.

Three CI runs were made on clean clones of the project with an empty HOME
(``time bash .ci/run``), on this machine with no other simulation running. The
table gives them, with the mean analysis time and timepoints of their 30
transfer runs.

========  ====================================  ========  ==========  ============  ============================================
Revision  Circuit and transfer tolerance        Wall      User        Transfer      Result
========  ====================================  ========  ==========  ============  ============================================
2ae8fe7   output switches of item 33, 2e-3      30.9 min  206.8 min   216 s, 6,189  slow_ramp and model fast sample 3 stopped
f747807   without the switches, 4e-3            25.1 min  161.9 min   156 s, 4,743  three transfer runs stopped (above)
e6349c9   without the switches, 2e-3            30.6 min  199.8 min   198 s, 6,190  SIGNOFF PASS for all four configurations
========  ====================================  ========  ==========  ============  ============================================

The budget of 170 CPU-minutes holds where the transfer runs average 191 s,
so the run of e6349c9 is held to 176 CPU-minutes and exceeds it by 13 %,
and it exceeds its 30 minutes of wall time by 0.6 minutes. Its transfer runs
take about a fifth fewer timepoints than those of 6ba25dd by which the
budget was set. The transfer bench of 6ba25dd, run 30 times eight at a time
after the CI run (``signoff sim signoff/bolmira.toml transfer -j 8`` on that
revision), averaged 194 s, which puts the budget at 173 CPU-minutes, still
below the run. The analysis times of the same benches, with the same
timepoints, differed by up to 43 % between the runs of f747807 and e6349c9
(the ten model runs took 15.5 and 22.1 minutes), so one CI run places the
user time on this machine only within that spread. CI's time stays on the
pending list.

The table gives each bench's runs, timepoints and ngspice analysis time
before the changes (the review machine's CI run of 6ba25dd, and runs on
this machine for the timepoints) and in the CI run of e6349c9. The
analysis times of the two machines compare only roughly, since a transfer
timepoint took about 24 ms there and 32 ms here.

===================================  ========  ========  ===========  ===========  ===========  ===========
Bench                                Runs      Runs      Timepoints   Timepoints   Analysis     Analysis
                                     before    after     before       after        before       after
===================================  ========  ========  ===========  ===========  ===========  ===========
transfer                             30        30        about 234k   185,716      95.7 min     99.0 min
model, with the divider fault        18        11        about 60k    36,800       31.0 min     24.3 min
start-up                             3         3         79,226       22,273       26.5 min     13.1 min
input and supply rejection           6         6         62,628       32,494       27.8 min     17.6 min
bridge                               6         6         42,852       18,497       20.4 min     11.3 min
recovery                             3         3         39,707       11,378       13.7 min     6.2 min
slow ramp                            1         1         46,237       15,908       13.2 min     7.6 min
power-down                           3         3         10,692       10,671       4.6 min      5.3 min
supply, with the output-stage fault  2         2         10,898       3,798        about 8.4    2.2 min
full-scale offset                    1         1         about 7,800  6,117        3.6 min      3.0 min
===================================  ========  ========  ===========  ===========  ===========  ===========

The model run under the divider fault and the supply run under the
output-stage fault are in the faults of the run, whose analysis times this
table estimates from the clean runs of the same benches.

33. Outputs with EN low
-----------------------

EN low clamps the output devices off and leaves OUTP and OUTN at high
impedance, with the divider string, its lead capacitors and the gates of
pair B on them. The benches that hold EN low set a shunt conductance on
every node (rshunt = 1e12), and the ramp harness took it after a start-up
run stopped with "timestep too small" while EN was low (item 27).

Two NMOS of 1 um by 2 um, one from each output to VSS with its gate on onb,
the complement of the enable at VDD level that the clamps use, were added to
output_stage and measured. The long channel kept the leakage of each switch
with EN high at 1.42 pA at VDD/2 and 1.63 pA at VDD at the fast corner, a
tenth of that of a 0.45 um device. The table gives the resistance from OUTP
to VSS with EN low, as the step of OUTP under 1 uA in the power-down deck
without rshunt, the same switch alone at VDS = 10 mV, and the mean and the
peak of OUTP over one ADC period from 80 us after EN fell. The ADC load of
the bench keeps sampling with EN low, and each track edge shares its
capacitor, reset to VDD/2, with the output, which the switch then
discharges. gm_core and feedback_divider were extracted, the five other
blocks were schematics.

======  ===================  ============  ==========  ==========
Corner  Resistance, circuit  Switch alone  OUTP, mean  OUTP, peak
======  ===================  ============  ==========  ==========
tt      6.57 kOhm            6.80 kOhm     1.81 mV     0.83 V
slow    6.09 kOhm            6.26 kOhm     1.68 mV     0.79 V
fast    7.13 kOhm            7.41 kOhm     1.95 mV     0.87 V
======  ===================  ============  ==========  ==========

The sense taps, the gates of pair B and the centre tap followed the outputs
through the string and the selected range switch. They lose that path only
while neither h nor l is high, in the break-before-make gap of a range
change and during a supply ramp before the range shifter has resolved. The
power_down bench read 0.00265 uA, 0.00246 uA and 0.00792 uA at tt, slow and
fast with the switches, against 0.00216 uA, 0.00206 uA and 0.00448 uA
without. At fast the rise came from the off PMOS output devices, which then
held all of VDD. The transfer gains at tt, slow and fast moved by at most
0.0000014 %, the phase margins by at most 0.001° and the start-up times by
0.02 us, and noise and supply current did not move in their printed digits
(``signoff sim`` runs without samples).

The switches did not remove the shunt from the benches that need it. The
benches that release EN at 5 us reached their operating point with EN low
only by gmin stepping without it, or fell back to a transient operating
point where stepping failed, because source stepping starts from zero
supplies, where onb is low and the string floats again, and the solver
reported a singular matrix at its nodes. From such a point the transfer run
at tt stopped at its first restart at a string node, and with guesses of
0 V for the outputs and taps at 5.94 us at node inp. The start-up and
recovery benches ran their first 60 us without the shunt at every corner.

They did stop the power-up ramps where the level shifters of the clock
driver resolve from their undefined power-up state (item 28). The table
gives a copy of the slow-ramp bench at the slow corner with EN held low
until 5 us after the ramp, from its own source. Every stop came at an
instant where a shifter resolved in the runs without switches (the chopper
shifter at 620.8 us and 633.0 us, the EN shifter at 653.3 us and 658.0 us,
without and with the shunt), while onb was still below 1.2 mV and the
switches did not yet conduct. From about 250 us the EN shifter held on at
VDD with EN low, as in item 28, so the bias ran and the switches stayed
off.

===================================  ============================================  ==========  ========
Circuit                              End                                           Timepoints  Analysis
===================================  ============================================  ==========  ========
Switches, without rshunt             stopped at 620.6 us (VDD 1.86 V), node inp    19,814      352 s
Switches, rshunt                     stopped at 657.9 us (VDD 1.97 V), node inp    21,555      439 s
No switches, without rshunt          ran to its end                                42,164      899 s
No switches, rshunt                  ran to its end                                42,199      745 s
Switch gates at VSS, rshunt          ran to its end                                42,204      650 s
Switches 8 um long, without rshunt   stopped at 653.0 us (VDD 1.96 V), node inp    21,329      361 s
Switches 8 um long, rshunt           ran to its end                                43,489      694 s
===================================  ============================================  ==========  ========

In the CI run of revision 2ae8fe7, with the switches and the breakpoints of
item 31, the slow_ramp row at the slow corner stopped with "timestep too
small" at node inp at 635.0 us, where the chopper shifter resolves while the
logic supply is near the threshold of its pull-downs. With steps of at most
0.25 us the same run stopped at 708.0 us, and at reltol = 2e-4 at 634.5 us.
Without the switches it read -10.447 us, as in item 31. The same CI run
also lost the model deck's fast sample 3, whose draws the switches had
moved, at the IBIAS pin 41.5 ns after the chopper and DEM edges at 40 us,
as in item 23. That sample ran with the switches at reltol = 1e-4 in the
transient, which cost a third more timepoints, and sample 2 stopped at
5e-4.

A pull-down driven from the EN shifter inherits that shifter's power-up
state, so the outputs would be neither held nor free while VDD_LOGIC is
below its threshold, and with it the power-up ramps stopped where they ran
without it. The switches are therefore left out until the shifters have a defined power-up state, and
OUTP and OUTN stay at high impedance with EN low. The datasheet says so.

Once the benches of items 30 to 32 had been merged, the ramp harness and the
power-down deck were run without rshunt and with the switches at tt, slow
and fast (``signoff sim signoff/bolmira.toml startup recovery slow_ramp
power_down --corner tt,slow,fast --samples 0`` on a copy of revision
2ae8fe7). Start-up and recovery ran and read within 0.04 us of the runs with
the shunt, the slow ramp stopped at slow at 707.5 us, and at tt the
power-down deck's operating point with EN low failed. Every bench that holds
EN low therefore keeps the shunt. It holds the nodes that float with EN low
(the outputs, the divider string and the gates of pair B) at VSS in the operating point and keeps the matrix
regular while the power-up ramps pass the shifters' resolutions. It carries
about 2 nA from VDD, 3.3 pA for every node at VDD, so the power_down figure
is that much above the amplifier's own current.

34. Offset common to both chopper phases in the model deck
----------------------------------------------------------

The held operating points of the model deck (benches/model.sp, ``signoff
sim signoff/bolmira.toml model --corner tt``, three mismatch samples, gm_core
and feedback_divider extracted, five schematics, without the switches of
item 33) read a differential output of -26.21 mV in chopper phase 1 and
+97.14 mV in phase 0 for sample 2 in range H. Half their sum, +35.47 mV, is
common to both phases, 0.355 mV at the input, while the chopped transient
of the same sample reads an offset of -1.28 uV.

The common part is the signal of the bench's bridge, not an offset of the
amplifier. The four rppd arms of the bridge fixture, 10 um by 153.76 um,
draw their mismatch as every rppd does, 0.038 % each, and the differential
output of the bridge at zero signal has a standard deviation of VDD/2 times
that, 0.63 mV. In sample 2 the bridge puts +356.34 uV between INP and INN,
which the opened-loop sweep of the same deck reads at zero sweep and the
transient at its first point. A copy of the deck with INP and INN held at
VDD/2 by two ideal sources, placed after every mismatched instance so that
the sample is the same (the ripple stays at 61.676 mV), reads a common part
of -0.115 mV in range H and -0.023 mV in range L, -1.15 uV at the input in
both.

The table gives, for each sample at tt in range H, the bridge's differential
output, the common part of the held points divided by the chopped gain of
DEM state 0, what is left of it after the bridge, and the chopped offset of
DEM state 0 from the transient of the same deck.

======  ===========  =====================  ========  ==============
Sample  Bridge       Common part over gain  Left      Chopped offset
======  ===========  =====================  ========  ==============
1       -933.61 uV   -936.94 uV             -3.33 uV  -3.39 uV
2       +356.34 uV   +355.20 uV             -1.14 uV  -1.42 uV
3       +243.65 uV   +243.71 uV             +0.05 uV  -0.07 uV
======  ===========  =====================  ========  ==============

The transfer reading takes its intercept against the measured difference
of INP and INN, so the bridge's own offset never enters the offset row or
the gain. What is left is the amplifier's unchopped offset, which agrees
with the chopped reading within 0.3 uV and is at most 3.4 uV in these three
samples, against 40 uV at 3σ.

The operating-point check of the model allowed 0.25 V of differential
output at zero input, for a chopper ripple of up to 170 mV at 3σ in range
H, while the bridge's own offset adds up to 190 mV at 3σ there, so a sound
sample could fail it. The deck now prints the input difference at each held
point, and model/parameters.py checks the differential output less the
nominal gain times that input against the same 0.25 V. With the check so
corrected and the switches of item 33 in place, ``signoff sim
signoff/bolmira.toml model --corner tt --samples 0`` read gain errors of
-0.00699 % and -0.00101 % and an agreement of 0.00048 %, as before both.

35. Loads of the nets between blocks in one bench-side file
-----------------------------------------------------------

The output stage, the folded cascode and cm_loop held estimated loads on
nets that join them to other blocks: 100 fF on each output, 30 fF on each
folding node, 20 fF on xp_p and xp_n, 50 fF on cmc and 20 fF on the sense
gate of cm_loop. A drawn block cannot keep an ideal capacitor, because LVS
fails on it, so these loads moved into benches/wire_loads.spice, whose ports
grew from fbp, fbn and cm to every net that holds a load. cm and the sense
gate of cm_loop are one net in cfia and two in the stability and model
decks, which break the loop between them, so the file has a port for each
and keeps each load on the side where the block schematic had it. The bias
lines keep their loads in spice/bias.spice until bias is drawn.

tests/test_wire_loads.py reads spice/cfia.spice, the seven block schematics
and the bench-side file, and checks that no drawn block holds an ideal
capacitor, that the load on every net of cfia is the one the locked rows
were judged with, and that benches/stability.sp and benches/model.sp have
the block instances and the wire-load instance of cfia, net for net, once
their broken nets are named as in cfia. The stability bench gave the same
margins before and after the move to the fourth decimal at tt (84.2667°,
61.5633° and 58.6169°, ``signoff sim signoff/bolmira.toml stability
--corner tt --samples 0`` on 0d26693 and on the move).

36. Output stage drawn
----------------------

layout/output_stage.py draws the outp half once and places it a second time
mirrored about the vertical centre line, so the two halves have the same
devices, Miller capacitors, nulling resistors and wires. Each class-AB
reference and each reference clamp is drawn as two equal halves, one on
each side of the line, so its centroid lies on it, and LVS merges the halves.
The PMOS row sits in one N-well with a tap ring at VDD and the NMOS row in a
substrate ring at VSS. Below the rows each half holds its two 18.3 um
cap_cmim capacitors and its two rppd nulling resistors.
tests/test_output_stage_layout.py checks the mirror image of every unit
within 0.005 um and the references on the centre line.

signoff/output_stage.toml judges the quiescent current of the outp branch
on a DC deck (benches/output_stage_quiescent.sp) that feeds the bias diodes
and the X-node currents of the amplifier, holds each output at VDD/2 by an
ideal loop, and reads the step of the VDD current when the outp half is
turned off. The lower limit comes from the output pole, which must stay
above 2.5 times the 800 kHz range L crossover with 3 pF of ADC load and
1 pF of wiring. That needs 50.3 uS from both output devices together, which
the gm/ID tables of the hv devices at L = 2 um give at 1.27 uA at the fast
corner. The upper limit comes from the swing. At 3.0 V the output PMOS must
stay saturated with 0.65 V across it while it carries the quiescent current
and the divider's 7.5 uA, and 2/(gm/ID) reaches 0.65 V at 353 uA in the
slow tables. The row is therefore 1.3 uA to 345 uA. Both ends are far from
the 35 uA of the design, so the row guards against a stage that has lost its
bias or its class-AB loop, and the supply current row of the amplifier
remains the one that the planted reference fault fails.

The planted fault now draws both halves of XMRP1 at 0.8 um in the layout
script and XMRP1 at 1.6 um in the schematic, so LVS still matches, and its
build step draws the layout again. Applied to a copy with the output stage
extracted, it raised the supply current at tt to 581.6 uA (``signoff sim
signoff/bolmira.toml supply --corner tt --samples 0``), and the block's own
row to 245 uA to 262 uA, inside its range.

37. Folded cascode drawn, its sinks grown
-----------------------------------------

The sinks set the chopper ripple through their offset referred to the
input, 0.87 mV at 3σ as first sized (80 um by 16 um), the budget itself.
They first grew to 105 um by 21 um, the same W/L and current, in eight
fingers. layout/folded_cascode.py draws each sink as four units of one
finger in two rows, A B B A over B A A B, so the centroids coincide in both
directions. The NMOS and PMOS cascodes, the fixed sources and the
controlled sources are each one A B B A row with dummies, and the eight
transmission gates of the two output choppers sit in one NMOS row and one
PMOS row, the right half the mirror image of the left. Tap bars cross the
rings between the tall rows for the latch-up rule of 20 um to a tap.
tests/test_folded_cascode_layout.py checks the centroid of every matched
pair within 0.005 um and the mirror image of the chopper switches.

The drawn sink fingers are 26.25 um wide, against the 5.33 um bias diode,
and a wide finger carries more current for its W/L. A DC deck of the
diode and one sink at 0.4 V of drain voltage read 31.26 uA at tt,
31.31 uA at slow and 31.18 uA at fast for 15 times the 2 uA of the diode
(ngspice on the kit's models at each corner's process and temperature).
With fingers of 25.2 um it read 29.99 uA, 30.04 uA and 29.91 uA, so the
sinks are 100.8 um by 21 um in four fingers, 2,117 um², and the schematic
carries ng=4 so that it simulates the drawn finger.

signoff/folded_cascode.toml judges the sink offset referred to the input
on a DC deck (benches/folded_cascode_offset.sp). It holds the folding nodes
by a replica of the NMOS cascode at its branch current, within 22 mV of the
amplifier's own level, holds the X nodes by replicas of the output devices,
and reads the current difference into the folding nodes in both chopper
states. Their mean is the sink difference, which the deck divides by the
gm of one pair device at the same corner (146.9 uS to 150.8 uS). The row
reads -0.581 mV to +0.602 mV at tt, -0.554 mV to +0.576 mV at slow and
-0.605 mV to +0.623 mV at fast, against ±0.87 mV, at least 28 % to spare
(``signoff run signoff/folded_cascode.toml``, 30 samples a corner).
Without mismatch the deck reads below 1e-11 mV at every corner.

The larger drain capacitance of the sinks on the folding nodes cost at most
0.23° of the range L margin and moved noise at tt from 31.91 nV/√Hz to
31.74 nV/√Hz (``signoff sim`` of stability and noise with the folded
cascode as a schematic, before and after the growth).

38. cm_loop drawn
-----------------

The limit of the block's row comes from the output swing. At 3.0 V the
output stage is linear from 0.65 V to 2.35 V, 0.85 V on each side of the
1.5 V common mode. Each output swings 0.75 V at full scale and carries half
of the 170 mV chopper ripple of range H, so 15 mV is left for the error of
the common mode, and the row is ±15 mV, to be met within 12 mV.

benches/cm_loop_error.sp loads cmc with a copy of the two controlled sources
of the folded cascode, whose joined drains an ideal sink of their balance
current (6 uA times bias_scale) loads, and closes the loop to cm by a
current-controlled source bounded by tanh, which converged in every sample.
With the first sizes the worst 3σ bound was 15.89 mV at fast. Growing one
device at a time to four times its area showed that the reference resistors
took the largest share (3.5 mV of σ at tt), then the sense and reference
devices (1.6 mV) and the control diode (1.3 mV). XMREF dropped 12 mV to
17 mV and lowered the VDD/2 reference by half of that. The reference
resistors are now 3 um by 720 um (330 kOhm each, drawn as eight series rhigh
units of 3u/90u in one A B B A row with dummies), XMREF 8 um by 0.45 um,
and the sense and reference devices twice their first area, 2.8u/11.2u and
14u/11.2u, as two and ten units of 1.4u/11.2u in one column with the sense
units in the middle. The tail, which carried 12.38 uA in two 16 um fingers
against the 12 uA of six times the bias diode, is six units of the diode's
5.33 um width.

``signoff run signoff/cm_loop.toml`` reads -7.15 mV to +9.75 mV at tt,
-5.73 mV to +11.00 mV at slow and -8.88 mV to +8.28 mV at fast over 30
samples, against ±15 mV. The bench holds the drains of the controlled
sources at VDD/2. Held at VDD - 0.45 V, where the folded cascode holds them,
the worst bound is 12.15 mV at slow, because XMV1 and XMV2 then run at
0.45 V against the 0.9 V of the control diode.

39. Output common mode and the common-mode margin
--------------------------------------------------

Once the output stage, the folded cascode and cm_loop were simulated from
their layouts, the stability bench at fast stopped printing margins:
the common mode of its operating point was 58.5 mV below VDD/2, and the
bench reads a loop gain only within 50 mV. The operating points of that
bench, with one change at a time, showed the cause. cm_loop corrects an
excess of source current with only 5 to 7 uA per volt on each side, so a
current error of 1 uA in a folded-cascode branch moves the output common
mode by 140 mV to 180 mV. The first sink fingers carried 4 % too much
(item 37), the controlled sources' balance of 3 uA was never the current
that the branch needs, and the drawn pair tails of gm_core carry less than
ten times their bias diode. The fixed sources of 8 uA and the controlled
sources at 3 uA fed 11 uA, where each cascode branch carries 10.4 uA at
fast and 10.6 uA at slow.

The sinks were sized for their drawn fingers (item 37), and the fixed
sources were set to 7.5 uA (15 um by 8 um, two 7.5 um units). The table
gives the common mode of the operating point against VDD/2 and the
common-mode margin at fast for the steps, from the stability bench with
the operating point printed (``signoff sim signoff/bolmira.toml stability
--corner fast --samples 0`` on copies of the tree).

=================================================  =================================  ===========  =========
Sizes                                              Extracted                          Common mode  Margin CM
=================================================  =================================  ===========  =========
first sinks and cm_loop (before drawing)           gm_core, divider                   -14.8 mV     54.68°
sinks 105u, cm_loop grown                          gm_core, divider, output, cascode  -58.5 mV     52.43°
sinks 100.8u, fixed sources 8 uA, pair halved      gm_core, divider, output, cascode  -82.0 mV     55.75°
sinks 100.8u, fixed sources 7 uA, pair halved      gm_core, divider, output, cascode  +55.8 mV     56.42°
sinks 100.8u, fixed sources 7.5 uA, cm_loop grown  five blocks                        -28.1 mV     52.55°
=================================================  =================================  ===========  =========

The last row is the design. Its common mode is -9.5 mV at tt and +3.4 mV at
slow, where the swing is least. The common mode of the amplifier is thus
within 30 mV of VDD/2 at every corner without mismatch, against the 15 mV
that the swing budget leaves at 3.0 V, which the slow corner meets. Its
weak correction is the weakness of this loop, and a stronger cm_loop needs
its own compensation.

The common-mode margin at fast is 52.55°, 2.55° above the limit of 50°,
where the plan asks for 5°. Three attempts were recorded, each at fast.

1. The sense and reference devices at half their width (1.4u/11.2u and
   7u/11.2u), for less gm and less drain capacitance on cmc: 55.75° to
   56.42° in the rows above, and 55.89° with five blocks extracted, but the
   block's row read 25.09 mV at slow against ±15 mV, and the 0.7 um units
   broke the Metal1 spacing rule (48 errors).
2. A lead capacitor of 150 fF and of 400 fF from each output to the centre
   tap, beside the 4 pF that the divider already holds (item 10), with the
   output stage and the folded cascode extracted: 53.37° and 54.16°, against
   52.80° without, with the range L margin 0.2° and 0.5° lower.
3. The first sense and reference devices at half their W/L, 1u/16u and
   5u/16u, on the schematics before drawing: 56.15° at fast, but the bench
   at slow found no operating point with the outputs at VDD/2.

cmc carries the gate capacitance of the control diode and both controlled
sources, and with the estimated 50 fF on cmc left out the margin rose by
1.6°, so the pole of cmc is the one to move. A control diode and controlled
sources of half the length would move it, but would double the mismatch of
the controlled sources, whose offset rides on the chopper ripple. The
margin stays on the pending list with its figure.

40. Guesses on every extracted block
------------------------------------

The settling runs of the guess generator on the divider's lumped extraction
had stalled at fs, 3.0 V, -20 C (item 26). Run alone, the run with DEM high
went through gmin stepping on singular matrices at nodes inside the divider
with ngspice's default solver and had not ended after 10 minutes, while the
same deck with ``.options klu`` ended in 43 s. The settling runs are
transients only, so benches/nodeset.py now gives them KLU, while the
benches that include the guesses keep the default solver for .noise.

``make nodesets NODESET_JOBS=5`` with gm_core, the divider, the output
stage, the folded cascode and cm_loop extracted settled all 44 runs at the
eleven corners without a repeat from zero, in 11.5 minutes of wall time and
52 CPU-minutes. tests/test_nodeset.py passes on the extracted netlists. The
stability bench on these guesses reads 84.20°, 61.23° and 56.47° at tt,
84.31°, 61.74° and 59.26° at slow, and 84.09°, 60.73° and 52.55° at fast
(``signoff sim signoff/bolmira.toml stability --corner C --samples 0``),
with every operating point at VDD/2 within the bench's 50 mV.

41. CPU time with five blocks extracted
---------------------------------------

One transfer run at tt without samples was timed before each layout key
landed, against a run of the same tree without it, both started at once
(``signoff sim signoff/bolmira.toml transfer --corner tt --samples 0``).
The table gives the analysis time and the timepoints of each pair, on a
machine shared with two to six other runs, so that only a pair compares.

===================================  =======  =======  ============================
Block extracted                      Without  With     Timepoints, without and with
===================================  =======  =======  ============================
output_stage                         156.6 s  158.0 s  6,368 and 6,337
folded_cascode                       156.6 s  154.2 s  6,368 and 6,379
cm_loop                              197.5 s  221.7 s  6,234 and 6,239
cm_loop, coupling counted to ground  218.4 s  224.0 s  6,239 and 6,234
===================================  =======  =======  ============================

The output stage and the folded cascode cost nothing measurable. cm_loop
costs about a tenth more per timepoint at the same timepoints. Its
extraction holds 41 devices for the schematic's 9, among them the sixteen
series rhigh units of the reference resistors, each a model with inner nodes
of its own, and 162 capacitors. Counting its coupling to ground did not
help (last row, where the first column is the extraction as Magic writes
it), so cm_loop is simulated from its extraction as it is. Five runs at once
of the same tree with every block as a schematic, with cm_loop alone a
schematic, and with all five extracted took 187.9 s, 202.6 s and 212.7 s
at 6,263, 6,234 and 6,239 timepoints, 13 % more per timepoint in all.

The CI run of revision 08e7a99 with five blocks extracted took 36.8
minutes of wall time and 244.3 CPU-minutes of user time on 8 cores, against
30.6 minutes and 199.8 CPU-minutes in the CI run of e6349c9 with two blocks
extracted. Its 30 transfer runs averaged 254 s of analysis at 183,833
timepoints in all, against 198 s at 185,716, so the budget of 170
CPU-minutes on the review machine, scaled by the transfer runs, is 226
CPU-minutes and CI is 8 % over it. The first CI run with five blocks
extracted (ebd4cee, stopped at the slow ramp, item 42) took 39.2 minutes and
266.7 CPU-minutes, with transfer runs of 306 s on average at the same
timepoints. Its first eight transfer runs, at tt, shared the machine with
the six other configurations and took 326 s to 377 s, and the same runs
took 263 s to 292 s at fast, when the amplifier ran alone. The table gives
the largest items of the CI run of 08e7a99 by ngspice's analysis time.

=========================  ====  ===========  ==========
Bench                      Runs  Timepoints   Analysis
=========================  ====  ===========  ==========
transfer                   30    183,833      127.2 min
start-up                   3     not counted  12.2 min
input                      3     20,362       11.7 min
bridge                     6     18,243       11.4 min
slow ramp                  1     17,392       8.3 min
supply rejection           3     11,964       7.7 min
recovery                   3     11,253       6.5 min
power-down                 3     10,638       6.2 min
full-scale offset          1     6,081        3.5 min
=========================  ====  ===========  ==========

The configurations of the five drawn blocks each ended within 2 minutes of
wall time, side by side with the amplifier, and the crossings within 5
minutes. The amplifier's tail of project rows sets the wall time. CI stays
over its budget and on the pending list.

42. Slow ramp with five blocks extracted
----------------------------------------

In the first CI run with five blocks extracted (revision ebd4cee) the slow
ramp at slow stopped with "timestep too small" at node inp at 708.0 us,
where the chopper level shifter switches once the logic supply reaches the
threshold of its pull-downs (item 27). The run was repeated with steps of
up to 0.5 us, 0.35 us and 0.25 us. The first stopped at the same time, and
the other two ran to the end with -10.335 us, at 16,399 and 17,392
timepoints in 515 s and 542 s of analysis. The bench holds its steps to
0.25 us. The switch comes from the undefined power-up state of the level
shifters (W14 in the review), which the clock driver's drawing is to mend.

43. Track time of the ADC
-------------------------

The datasheet gave the sampling instants and the 3 pF load of each output,
but not how long the ADC connects its sampling capacitor to the output
before a sample, nor the level to which it resets the capacitor. The
transfer and bridge benches, which give the gain figures, reset the
capacitor to VDD/2 in the first half of each chopper half-period and track
in the second, 9.8 us before the sample, so no sign-off run could show a
shorter track. A whole-circuit run outside the project's benches used the
sequencer, range H, a 10 us supply ramp, the bridge stepped from -15 mV to
+15 mV at a restart and one mismatch sample, and drove each 3 pF capacitor
through a CMOS switch (NMOS 5 um, PMOS 10 um, both 0.45 um long), reset to
VDD/2 until the track began. The table gives the gain error of its step
against the track that ends at each sample.

=========================  ==============  ===============
Track before each sample   tt              ss, 3.0 V, 85 C
=========================  ==============  ===============
1 CLK period (0.625 us)    +0.64 %         +0.72 %
2 CLK periods (1.25 us)    not run         +0.39 %
4 CLK periods (2.5 us)     +0.06 %         +0.12 %
=========================  ==============  ===============

The error is in the amplifier's own output at the sample, which has not
recovered from the charge that it shares with the reset capacitor. The deck
of that run is not in the project, and its record does not say whether its
blocks were schematics or extracted layouts. The datasheet now gives the
benches' track of 9.8 us after a reset to VDD/2 as the ADC's minimum, and
states that a track of one or two CLK periods fails the gain error limit.
