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
       3 pF on each side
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

The noise figure of section 4 is an estimate from .noise of the amplifier
with its choppers held in one state, because ngspice has no periodic noise
analysis. The input impedance at the chopping frequency is that of the pair
gates switched by the choppers. The bridge source resistance divides with it,
so a bridge of 4 kOhm loses about 0.02 % of its signal at the amplifier's
pins.

4. Electrical characteristics
-----------------------------

@@ table from the CI run

5. Timing
---------

@@ timing table

6. Typical curves
-----------------

@@ plots

7. Layout
---------

@@ layout

8. Verification
---------------

@@ verification
