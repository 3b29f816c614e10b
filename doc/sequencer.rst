Sequencer
=========

1. Design
---------

The sequencer is synthesisable SystemVerilog (module ``sequencer``) clocked
by CLK at 1.6 MHz. A 6-bit counter divides CLK by 64, and its top bit is the
chopper clock CHOP at 25 kHz with 50 % duty cycle. Chopper phase 0 is CHOP
low.

CONV from the ADC passes a two-flip-flop synchroniser, and a third flip-flop
detects its rising edge. On that edge the counter restarts at zero, the DEM
state toggles and the range register loads the synchronised RANGE pin, all
on the same CLK edge. Every conversion therefore starts in chopper phase 0
and holds whole chopper periods.

EN low clears every register outside the RANGE path asynchronously, and the
release is synchronised by two flip-flops. The asynchronous assertion
switches the amplifier off even while CLK is stopped, and the synchronised
release keeps the counter from leaving reset close to a CLK edge. Every
register state is legal, so the sequencer starts from any state without a
reset.

2. Ports
--------

The sequencer has the ports below. CLK is the only clock, and CONV, RANGE and
EN are asynchronous to it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 1.6 MHz master clock, rising edge active
   * - ``conv``
     - in
     - Conversion reset from the ADC, high for at least 20 CLK periods
   * - ``range_pin``
     - in
     - Range select, 0 for range H and 1 for range L
   * - ``en``
     - in
     - Enable, low resets the sequencer
   * - ``chop``
     - out
     - Chopper clock, CLK divided by 64, low in chopper phase 0
   * - ``dem``
     - out
     - DEM state, toggled at each conversion restart
   * - ``range_l``
     - out
     - Latched range select
   * - ``enable``
     - out
     - EN after the reset synchroniser

3. Registers
------------

The table lists every register with its value while EN is low.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Value while EN is low
     - Function
   * - ``reset_sync``
     - 2
     - 0
     - Release synchroniser of EN, its upper bit drives ``enable``
   * - ``conv_sync``
     - 3
     - all ones
     - CONV synchroniser (two stages) and edge-detector stage
   * - ``range_sync``
     - 2
     - not reset
     - RANGE synchroniser
   * - ``count``
     - 6
     - 0
     - Chopper divider, ``chop`` is bit 5
   * - ``dem``
     - 1
     - 0
     - DEM state
   * - ``converting``
     - 1
     - 0
     - Set by the first synchronised CONV after EN rose
   * - ``range_l``
     - 1
     - follows RANGE
     - Range register

The CONV stages reset to one, so a CONV pulse that is already high when EN is
released is not taken for a conversion reset. The first restart after enable
comes from the next rising edge of CONV.

4. Timing
---------

4.1 Conversion restart
~~~~~~~~~~~~~~~~~~~~~~

The ADC launches CONV from a CLK rising edge, numbered 0 below, holds it high
for at least 20 CLK periods and repeats it every 64·n CLK periods. The
sequencer first sees CONV high on edge 1 and restarts on edge 3. On that edge
the divider restarts at zero, so chopper phase 0 begins with ``chop`` low,
the DEM state toggles and the range register loads. The table gives the CLK
rising edges of one conversion.

.. list-table::
   :header-rows: 1

   * - CLK rising edge
     - Event
   * - 0
     - CONV rises, launched by the ADC
   * - 1
     - CONV and RANGE taken by the first synchroniser stages
   * - 2
     - CONV and RANGE in the second stages, restart pending
   * - 3
     - Restart: ``chop`` low, ``dem`` toggles, ``range_l`` loads
   * - 3 + 32·j
     - ``chop`` changes at the end of chopper half-period j (j = 1, 2, ...)
   * - 3 + 64·n
     - Next restart, for a CONV period of 64·n CLK periods

Each output changes after its CLK rising edge by the delay of its flip-flop
and of the clock driver. The ADC therefore takes the sample of half-period j
32·j CLK periods after the restart, on CLK rising edge 3 + 32·j counted from
the edge that launched CONV, where the chopper has not yet switched, or
before it. A conversion of 64·n CLK periods holds n chopper periods
and 2n samples. Because the CONV period is a whole multiple of 64 CLK
periods, every restart after the first one after EN finds the divider already
wrapping to zero, and the chopper keeps its phase.

4.2 CONV launch window
~~~~~~~~~~~~~~~~~~~~~~

CONV must change after the hold time of the first synchroniser stage at
edge 0 and before its setup time at edge 1. Over their whole tables of slews, the
kit's Liberty at its slow corner (1.08 V, 125 °C) gives every flip-flop of
the standard-cell library at most 0.92 ns of setup and 0.32 ns of hold on
its D input. The window below is assumed at least ten times wider, because
the clock skew between the ADC and the sequencer and the delay of their
buffers are not characterised here, and the 625 ns CLK period leaves ample
room for it. The whole-circuit benches of the amplifier launch CONV 5 ns
after the edge, as the ADC's own flip-flop would. The table gives the CONV
timing that the datasheet can quote.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - CONV edge after the launching CLK rising edge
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
     - CLK periods

A CONV edge outside the window is taken one CLK edge early or late. The two
synchroniser stages resolve it, but the restart moves by one CLK period and
the conversion comes out one CLK period short or long. With CONV at a phase
that drifts against CLK, the logic bench shows conversions of 63 and 65 CLK
periods besides 64 (section 6).

4.3 Enable
~~~~~~~~~~

EN low clears ``chop``, ``dem`` and ``enable`` at once, without a CLK edge,
so the amplifier is switched off also with CLK stopped. A restart that is
pending when EN falls is dropped, and the conversion that EN interrupts is
void. The table gives the CLK rising edges after EN rises, where edge 1 is
the first one.

.. list-table::
   :header-rows: 1

   * - CLK rising edge after EN rises
     - Event
   * - 1
     - Release synchroniser, first stage
   * - 2
     - ``enable`` high, divider starts at zero with ``chop`` low
   * - 3
     - CONV sampled for the first time, earliest launch of the first CONV
   * - 6
     - Earliest first restart, DEM state 1

The sequencer takes a CONV rising edge only after it has sampled CONV low.
A CONV that is high when EN rises, or that is launched before edge 3, gives
no restart. EN is asynchronous, so an ADC that does not launch EN from a CLK
rising edge must launch the first CONV one edge later, from edge 4. The
chopper runs at its own phase from edge 2 until the first restart, and that
time belongs to no conversion.

The DEM register is 0 while EN is low and toggles at every restart. The first
conversion after EN therefore has DEM state 1, the second state 0, and so on.
An ADC that averages DEM pairs starts a new pair with the first conversion
after EN and pairs no conversion across an EN cycle.

4.4 Range
~~~~~~~~~

While EN is low, and after EN until the first restart, ``range_l`` follows
the RANGE pin and takes a new value on the third CLK rising edge after the pin
changes, so the gain range is right from start-up. From the first restart on,
``range_l`` changes only at a restart. It then loads the RANGE value that was
sampled on the same CLK edge as CONV, which is edge 1 for a launched CONV.
RANGE for a conversion must therefore be set no later than the CONV rising
edge that starts it, within the window of section 4.2. A RANGE change within
a conversion takes effect at the next restart, so the gain range never
changes within a conversion. After EN falls, ``range_l`` follows the pin
again.

4.5 Reset time
~~~~~~~~~~~~~~

The RANGE synchroniser and the range register have no reset, so that
``range_l`` can follow the pin while EN is low. From an unknown state, as at
power-up, EN must stay low for at least three CLK rising edges with CLK
running before every output is known. ``chop``, ``dem`` and ``enable`` are
known as soon as EN falls, and ``range_l`` after the third CLK rising edge.
After two edges ``range_l`` is still unknown in simulation.

5. Simulation with d_cosim
--------------------------

The module ``bolmira_sequencer`` wraps the sequencer with one input vector
and one output vector, because ``vlnggen`` reorders scalar ports. In a
d_cosim vector the first node is the most significant bit. The table gives
the bit order.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bit 3
     - Bit 2
     - Bit 1
     - Bit 0
   * - ``din``
     - ``clk``
     - ``conv``
     - ``range_pin``
     - ``en``
   * - ``dout``
     - ``chop``
     - ``dem``
     - ``range_l``
     - ``enable``

``make sequencer`` builds ``build/sequencer/bolmira_sequencer.so`` with
Verilator through ``ngspice vlnggen``. The simulation top ``bolmira`` feeds
CONV, RANGE and EN through adc_bridge models with thresholds at half of
VDD_LOGIC and 1 ps delays. The d_cosim output delay is 1 ns. Each output
passes a dac_bridge with 100 ps edges and an ``sg13g2_buf_1`` cell at
transistor level before the clock driver.

6. Verification
---------------

The RTL is simulated in Icarus Verilog (``iverilog -g2012``) by two
testbenches in ``logic/``. The command bench ``logic`` of
``signoff/bolmira.toml`` runs both through ``logic/run.sh``, which compiles
the RTL into the run folder, and ``make logic`` does the same in
``build/logic``. Both run at the typical corner only, because no analog
corner bears on a logic simulation.

The self-checking testbench ``sequencer_tb`` holds a cycle-based reference
model written from section 4. It compares every output with the model in the
middle of every CLK period, and ``chop``, ``dem`` and ``enable`` with zero
1 ns after every EN fall and again while CLK is stopped. Its stimulus is drawn
from a fixed seed (plusarg ``+seed``, default 1, or ``LOGIC_SEED`` for
``logic/run.sh``) over a fixed count of 400 bursts. Each burst starts with an
EN cycle, a third of them with CLK stopped and EN released either before or
after CLK starts again. One to eight conversions follow, with a CONV period of
64, 128, 192 or 256 CLK periods and a random high time of at least 20 CLK
periods. CONV is either launched from a CLK rising edge 5 ns to 615 ns after
it, inside the window of section 4.2 (or by a nonblocking assignment on the
edge itself), held at one
random phase to CLK for the burst, or moved by up to one CLK period at every
conversion so that its phase drifts. A quarter of the bursts drop EN within
four CLK periods of the last CONV rising edge, before or just after its
restart. RANGE toggles at random times, half of them less than four CLK
periods apart.

The bench counts its checks by kind. A kind that never ran counts as one
failure, and the total is printed as ``failures``, which signoff reads as
``logic.failures`` for the row ``logic_bench``. The table gives the checks of
the run with seed 1.

.. list-table::
   :header-rows: 1

   * - Kind
     - Checked against
     - Checks
     - Failed
   * - ``chop``
     - Model, period of 64 CLK and phase 0 from every restart
     - 289,062
     - 0
   * - ``dem``
     - Model, one toggle at every restart and none elsewhere
     - 289,062
     - 0
   * - ``first_dem``
     - DEM state 1 at the first restart after EN
     - 387
     - 0
   * - ``restart``
     - ``dem`` toggled and ``chop`` low on edge 3 after a launched CONV
     - 1,102
     - 0
   * - ``range_l``
     - Model, following the pin and latched at restarts
     - 289,060
     - 0
   * - ``enable``
     - Model, high from the second CLK edge after EN
     - 289,062
     - 0
   * - ``en_low``
     - ``chop``, ``dem`` and ``enable`` low with EN low, CLK running or
       stopped
     - 1,590
     - 0

The same run covered 289,062 CLK edges and 1,752 restarts. Of these, 616
moved the divider (first restarts after EN and restarts of drifting CONV),
and 38 pending restarts were dropped by EN. Conversions of 63, 64 and 65 CLK
periods and of the same spread around 128, 192 and 256 were seen. There were
400 EN cycles, 131 of them with CLK stopped, and 5,621 RANGE changes, of which
659 were loaded at a restart. At 94,741 CLK edges the range register held a
value that differed from the synchronised pin. Seeds 2 to 5 also gave no
failed check.

The reset test ``reset_tb`` holds two sequencers, with RANGE tied to 0 and
to 1, whose registers start unknown, as does EN. EN falls, CLK runs, and
after exactly three CLK rising edges the eight output bits are read. The
number of unknown bits is printed as ``unknown_outputs`` for the row
``logic_reset``. The outputs after two edges are printed as a comment line,
and there ``range_l`` is unknown in both sequencers, as section 4.5 states.

The table gives the figures of ``signoff sim signoff/bolmira.toml logic
--corner tt -j 1``, from the RTL. The run took 7.7 s of user CPU time,
signoff's own start included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
     - Limit
   * - ``logic.failures``
     - 0
     - ``logic_bench``
     - at most 0
   * - ``logic.unknown_outputs``
     - 0
     - ``logic_reset``
     - at most 0

The planted fault ``tests/faults/restart_on_second_edge.patch`` takes the
CONV edge from the first synchroniser stage and drops the third, so the
restart comes on the second CLK rising edge. In signoff's fault check the
bench then reports 16,267 failed checks, 551 of them in the ``restart``
kind, and the row ``logic_bench`` fails. Neither testbench simulates the
synthesised netlist of the sequencer.

7. Implementation
-----------------

The sequencer goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2) by ``flow/run.py``, which ``make flow`` and the command
bench ``flow`` of ``signoff/bolmira.toml`` both run. The flow repairs the
slow and fast Liberty corners together with a hold margin of 0.1 ns, and
``flow/slack.tcl`` reads the routed block with its extracted parasitics at
both corners under the 5 % derate of ``flow/sequencer.sdc``. The SDC gives
CONV, RANGE and EN an input budget of 20 % of the CLK period and leaves the
hold checks of RANGE and EN out, because both pass synchronisers. The table
gives the figures of the CI run that the datasheet quotes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
     - Limit
   * - Standard cells
     - 57, of which 16 flip-flops
     -
     -
   * - Die
     - 141.12 µm by 147.42 µm
     -
     -
   * - Worst setup slack, slow and fast
     - 499.09 ns
     - ``flow_setup``
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.115 ns
     - ``flow_hold``
     - at least 0
   * - Violations after detailed routing
     - 0
     - ``flow_route``
     - at most 0

The core is far larger than the cells need, because the platform's power
ring wants a core of at least 100 µm. The flow's KLayout DRC, run once on the
routed block outside sign-off, reported 15 findings, all of them density
rules over the whole block, which the metal fill of the chip must meet.
