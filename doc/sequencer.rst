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
release is synchronised by two flip-flops. The asynchronous assertion switches the
amplifier off even while CLK is stopped, and the synchronised release keeps
the counter from leaving reset close to a CLK edge. Every register state is
legal, so the sequencer starts from any state without a reset.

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

4. Conversion restart timing
----------------------------

The ADC launches CONV on a rising CLK edge, numbered 0 in the table below.
The restart takes place exactly 3 CLK periods after that edge.

.. list-table::
   :header-rows: 1

   * - CLK rising edge
     - Event
   * - 0
     - CONV rises
   * - 1
     - First synchroniser stage high
   * - 2
     - Second synchroniser stage high, restart pending
   * - 3
     - Counter at zero (chopper phase 0 begins), DEM toggles, range loads
   * - 3 + 32·j
     - End of chopper half-period j, where the ADC samples

CONV is detected once it is high at one rising CLK edge, and the ADC holds it
for 20 CLK periods. Because the CONV period is a whole multiple of 64 CLK
periods, every restart after the first finds the counter already wrapping to
zero, and the chopper clock keeps its phase.

5. Enable and range
-------------------

While EN is low, ``chop``, ``dem`` and ``enable`` are low and ``range_l``
follows the RANGE pin 3 CLK edges behind it. After EN rises, ``enable`` goes
high on the second CLK edge, and ``range_l`` keeps following RANGE until the
first synchronised CONV. From then on it changes only at a conversion
restart, so the gain range never changes within a conversion.

6. Simulation with d_cosim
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
