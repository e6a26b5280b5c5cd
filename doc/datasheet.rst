shoal-front datasheet
=====================

shoal-front amplifies the signal of one platinum microelectrode by C1/CF = 50
(34 dB) over 100 Hz to 5 kHz and drives it onto a shared 3 pF sampling bus.
You trim the high-pass corner with TRIM[4:0] once in production, and the
sequencer blanks the input around each stimulation pulse without a clock
edge being needed to start blanking.

Every figure below comes from ``signoff run signoff/shoal_front.toml`` on the
schematic (no layout is drawn yet), at the corners tt (1.2 V, 27 C), ss_cold
(1.08 V, 0 C, resistors and capacitors at their worst-case edge) and ff_hot
(1.32 V, 70 C, best-case edge). Whole-channel figures run every analog block at
transistor level with the synthesised sequencer in Icarus.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - PAD
     - in
     - REF +- 150 mV
     - electrode, through the kit's analog pad cell
   * - REF
     - out
     - 0.35 V at tt
     - channel reference, referred to VSS; the electrode's tissue node sits here
   * - OUT
     - out
     - 0.58 to 0.79 V
     - buffered output onto the shared bus (3 pF)
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - shared with the stimulator logic
   * - IBIAS
     - in
     - 1 uA, about 0.33 V
     - bias current into a diode-connected sg13_lv_nmos
   * - CLK
     - in
     - 100 kHz
     - sequencer clock
   * - STIM
     - in
     - level
     - high while the stimulator drives; asynchronous
   * - RST_N
     - in
     - active low
     - power-on reset
   * - SEL
     - in
     - level
     - connects OUT to the bus
   * - TRIM[4:0]
     - in
     - static
     - high-pass trim code, 0 to 31

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - S_ser
     - S_rst
     - Entered
     - Left
   * - INIT
     - closed
     - closed
     - RST_N low
     - 512 clocks after RST_N rises; FAST is high until the 32nd
   * - RECORD
     - closed
     - open
     - end of INIT or RECONNECT
     - STIM rises
   * - BLANK
     - open
     - closed
     - STIM rises, without a clock
     - 7 clock edges after STIM falls
   * - RECONNECT
     - closed
     - closed
     - end of BLANK
     - 2 clock edges later

A STIM pulse during INIT opens S_ser for its guard time while S_rst stays
closed and INIT keeps counting. A stopped clock leaves the channel blanked.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - gain at 1 kHz, preamplifier (dB)
     - 34.02
     - 34.03
     - 33.98
     - 32.5 to 34.3
   * - gain at 1 kHz, tissue to bus, whole channel (dB)
     - 33.34
     - 33.27
     - 33.83
     - 31.0 to 34.3
   * - input-referred noise, 100 Hz to 5 kHz (uVrms)
     - 5.99
     - 5.67
     - 6.35
     - 6.0
   * - supply rejection, worst 100 Hz to 5 kHz (dB)
     - 40.71
     - 40.86
     - 40.07
     - 40
   * - supply rejection at 100 kHz (dB)
     - 33.5
     - 34.2
     - 32.4
     - 30 (stretch)
   * - phase margin recording / reset (deg)
     - 85.1 / 55.1
     - 85.0 / 51.3
     - 85.5 / 54.3
     - 60 / 45
   * - high-pass corner at code 10, untrimmed (Hz)
     - 93.9
     - no value
     - 101.7 (70 C)
     -
   * - trim code found / corner after trim (Hz)
     - 12 / 99.2
     - no value
     - 7 / 93.8 (70 C)
     - 1 to 30 / 75 to 125
   * - corner at codes 0, 16, 31, 27 C (Hz)
     - 66.6, 109.6, 151.3
     - no value
     - 76.8, 125.7, 173.2
     -
   * - start-up settling after RST_N (ms)
     - 0.002
     - 0.011
     - 0
     - 1.0
   * - recovery 1 ms after blanking (uV at the input)
     - 34.5
     - 32.3
     - 90.3
     - 100
   * - pad leakage at 70 C, with the pad cell (pA)
     - 223
     - 395
     - 1801
     - 200
   * - power (uW)
     - 18.3
     -
     -
     - 22

The recovery figure is divided by the lowest allowed gain (42.2), so it is
pessimistic by about 1 dB. "No value" marks the trim search on the ss process,
which finds no DC operating point (see the note on convergence).

Over ten mismatch samples at tt, supply rejection is 40.71 to 40.73 dB and
recovery 22.7 to 52.7 uV. Of twenty trim samples, twelve completed: the
untrimmed corner spread from 89.9 to 97.4 Hz at code 10, and after trim every
completed sample lay between 96.8 and 99.3 Hz with codes 10 to 13. The other
eight found no operating point.

The sequencer's Icarus bench reports no failure and no unknown output after
reset, and the stock flow on the kit's platform routes it with 9997.9 ns of
setup slack, 0.098 ns of hold slack and no violation.
