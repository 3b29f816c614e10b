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
conversions.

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
The co-simulated sequencer cannot step back. When an analog step spans
such a CLK edge, the sequencer has already moved on when the step is
rejected for the output edge inside it, and the retried step did not
converge. The same recovery deck with the schematic gm_core passed that
edge, so the extracted core moved where the steps fell. A tighter reltol of
2.5e-4 did not help, and a maximum step of 200 ns did, at 18 % more
timepoints. The transfer, bridge, start-up, recovery, supply and
power-down benches now include benches/sequencer_edges.spice, which puts a
breakpoint half a nanosecond after every chopper edge, so no step spans a
sequencer output change. The transfer run of sample 9 at slow then
completes with 14,119 timepoints, and the recovery bench at tt reads
4.71 us. The transfer bench at slow over 10 samples completes every run and
reads 3σ figures of -0.087 % (range H), 0.054 % (range L) and 15.9 uV of
offset (``signoff sim`` on the extracted core).
