Channel model
=============

The model in ``model/channel.py`` is a small-signal description of the preamplifier at two
nodes, X and OUTP, whose parameters come from block simulations at the corner under test. It
gives the high-pass corner against the trim code, the gain at 1 kHz, the input-referred noise
and the supply rejection, and it runs the production trim search in microseconds. The model
bench (``scripts/model_bench.py``, bench ``model``) makes its parameters, trims the model and
the transistors side by side, and prints the difference of their trimmed corners as
``fc_error_pct``. The specification bounds that difference at 10 %.

Equations
---------

The trim divider gives the transconductor a tail of

.. math:: I_{tail} = (N_0 + \mathrm{code})\,k\,I_{UNIT}/800

where N0 is the fixed part (25 steps by design) and k the step's ratio to IUNIT/800 (1 by
design). The 8:1 pair leaves one ninth of the tail in the output device, so

.. math:: g_f = \frac{I_{tail}}{9\,n\,U_T}, \qquad f_c \approx \frac{g_f}{2\pi C_F}

with n the slope factor. The model does not stop at the first-order corner. It solves the
currents at X and the OTA at OUTP at every frequency:

.. math::

   Y_{in}(v_x - v_{ref} - v_{in}) + sC_F(v_x - v_o) + sC_x v_x - g_f(v_o - v_{ref}) - i_x = 0

   v_o = A(v_x - v_{ref} - e_{ota}) + A_{dd} v_{dd}

where Y_in is the source, the pad's series resistor and S_ser in series with C1, Cx the
capacitance from X to ground (array, OTA input, switches, transconductor), A the OTA's gain
from INM, A_dd its output per volt of supply, and i_x the current into X. The gain, the
corner (with the same -3 dB extractor as the transistor benches) and the trim ratio
\|H(100 Hz)\| / \|H(1 kHz)\| come from the signal's transfer with a 50 Ohm source.

Noise is the root sum of five sources referred to the tissue node: the electrode's thermal
noise (4kT Re Z_e, with the bench electrode's values), the series resistance of the pad
protection and S_ser, the OTA's input noise, REF's noise and the transconductor's current
noise. Supply rejection sums REF's ripple, the current into X from the supply (the S_rst
dummy's gate, the transconductor, the OTA input) and the OTA's own output per volt of supply,
each with its phase.

Parameters
----------

The bench simulates the blocks through the sign-off header and netlist, so the drawn blocks
(OTA, transconductor, capacitor array) are their extracted netlists. Every parameter is taken
at 27 C and 1.2 V (the trim point) and at the corner's own supply and temperature. Under
``make trim-yield`` (MODEL_HELD_CONDITIONS=all) it is also taken at 0 and 70 C with 1.08 and
1.32 V, where the yield holds each trimmed part.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - IUNIT, REF
     - operating point of the bias block, trim divider and transconductor at code 10
   * - N0, k
     - DC sweep of the divider alone over the 32 codes, fed with the measured IUNIT and REF,
       fitted by a straight line
   * - n, shape of g_f
     - AC current out of the transconductor for 1 V on INP, OUT held at REF
   * - C1, CF, Cx
     - AC currents of the capacitor array, the OTA input, the switches and the transconductor
       at 1 kHz
   * - A, A_dd
     - OTA with its loop closed at DC only, driven at INM and at the supply
   * - series resistance
     - AC current from the pad through the pad protection and S_ser to TOP
   * - noise densities
     - .noise of the OTA (input-referred), the transconductor (current into X) and REF
   * - supply paths
     - REF and the currents into X with 1 V on the supply

The bias block's reference filter has a node of some TOhm. Newton's method from the afe's
hints sometimes finds a second state with REF tens of millivolts off, so the block run first
solves with the filter bypassed (FAST high), starts the filter node from REF's source, and
checks that REF lies within 20 mV of it. The divider is swept on its own for the same
reason.

Against the trim bench's corners at codes 0, 16 and 31 (datasheet, High-pass
corner and trim), the model's corner at 27 C and 1.2 V is about 2 % high at code 0, within
0.4 % at code 16 and about 3 % low at code 31 on every process (sign-off run
of commit ac4c724), so the transistors' corner rises a little faster with the
code than the model's. The cause has not been found; the divider alone is
linear to 0.16 of a step. Near the trimmed codes the two agree
within about 1 %, which is what the agreement row judges.

The model leaves out the pad node's capacitance and the guard junctions, the OTA's output load,
and the dependence of the transconductor's shape on the code. The trim bench and the model
bench share no results, and the model bench's transistor search uses the trim bench's deck
with a ripple source added in the supply.
