Midband gain and power near their limits
========================================

Two rows that pass sit close to their limits: the midband gain at 34.03 to
34.07 dB against at most 34.3 dB (0.23 dB to spare), and power at 20.64 uW
against at most 22 uW (6 %). Both figures are from the sign-off run of
ac4c724, with ota, fb_gm and cap_array extracted. This note gives the
mechanism of each. No circuit was changed for it.

Midband gain
------------

C1/CF alone gives 33.98 dB: the model bench at tt (``signoff sim
signoff/shoal_front.toml model --corner tt`` on commit 03bb72e, extracted
array) reads C1 20138.0 fF and CF 402.74 fF, a ratio of 50.003. The same run
measured the gain at 34.06 dB on the transistors and gave 34.06 dB from the
model. The 0.08 dB above the ratio comes from the feedback transconductor.
The model was evaluated on that run's parameters with one source taken away
at a time:

- an ideal OTA (gain multiplied by 1e6): 34.063 dB, so the OTA's finite gain
  costs only 0.003 dB at 1 kHz;
- an ideal OTA and no transconductor: 33.980 dB, the capacitor ratio.

At 1 kHz the block run's transconductor current is 0.884 - 0.133j times its
value at 1 Hz: it falls and lags by 8.5 degrees. The lagging part acts as a
negative capacitance across CF, 0.133 x 262 pS = 35 pS against 2.53 nS for
CF at 1 kHz. That makes the feedback admittance smaller than that of CF
alone, and the gain 0.08 dB higher. The in-phase part, 0.23 nS, only adds in
quadrature.

The margin therefore rests on the capacitor ratio, which the array's
matched wiring holds at 50.00 at every corner (see the note on the array's
wiring share), and on the transconductor's phase at 1 kHz. A larger code
raises gm_f and with it the lift, while the high-pass corner takes a little
more off at 1 kHz. The model on the same parameters gives 34.03, 34.06 and
34.09 dB at codes 0, 12 and 31, so even a part at the top of the trim range
keeps 0.2 dB to the limit. These three figures come from the model, not from
a run of the transistors at each code.

Power
-----

An operating point of the ``ac`` bench's netlist from ``signoff sim
signoff/shoal_front.toml ac --corner tt`` (commit 03bb72e, drawn blocks
extracted) was run by hand, with a 0 V source in the VDD pin of each block
of the afe and the preamp. It gave these supply currents at 1.2 V, recording
at code 10:

========================= =========== ==========
block                     current     share
========================= =========== ==========
OTA                       13.53 uA    80.0 %
buffer                     1.61 uA     9.5 %
bias and REF buffer        1.58 uA     9.3 %
pad guard                  0.20 uA     1.2 %
trim divider               2.1 nA
transconductor, ESD,       < 0.1 nA
switches, mux, pad cell
total from VDD            16.92 uA
========================= =========== ==========

That is 20.31 uW from VDD. The IBIAS pin adds 1 uA x 0.332 V = 0.33 uW, so
the sum is 20.64 uW, the figure that the power bench reads over a millisecond
of clocked RECORD. The sequencer's clocked logic therefore adds nothing
visible at this resolution. Four fifths of the power is the OTA's current,
and that current is set by the noise row: the OTA's devices are the largest
noise source (3.29 of 4.35 uVrms in the model bench at tt; see the note on
the OTA's noise at ff_hot). The pad guard's 0.2 uA, added for the leakage
row, moved power from 20.4 to 20.64 uW. Power can only be lowered by trading
it against noise.
