Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and the
faults below were found by working concrete cases through it. A second review
of the plan added cases R2-1 to R2-5, and simulation of the first cut added
S-1 to S-5. Each line names the run that shows it closed, or states why it is
still open. Figures come from ``signoff run signoff/shoal_front.toml`` on the
schematic (no layout is drawn yet), in the run that the datasheet quotes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - DR-1
     - Start-up took about 86 ms: REF filtered to 7 Hz and the picoamp
       mirror of the feedback transconductor charged from 9 pA.
     - High
     - REF is a current into rppd with 3.75 pF, and the sequencer's FAST
       output raises the trim unit current 100 times for the first 32 clocks
       of INIT.
     - ``startup`` bench: closed. OUTP stays within 10 mV of its final level
       from 0.011 ms after RST_N rises at ss_cold, and sooner at tt and
       ff_hot.
   * - DR-2
     - Recovery at 70 C with a 3-sigma transconductor offset and 1 pA into X
       left 142 uV at the input.
     - High
     - Offset sigma 0.86 mV at code 10 (30 samples), and every gate on X is
       thick oxide, so the current into X is below 0.1 pA (S-1).
     - ``recovery`` bench at the trimmed code, ten samples at ff_hot (70 C):
       0.1 to 59.5 uV (doc/notes/recovery_step.rst). ``leak`` bench: OUTP
       minus X is 0.61 mV at ff_hot and 70 C.
   * - DR-3
     - The trim range missed a part 36 % slow.
     - High
     - The divider gives (0.71 + 0.0285 code) times nominal with a fixed part
       of 25 units, and the transconductor is centred on code 10 (R2-3).
     - ``trim`` bench: 67.0, 110.1 and 151.9 Hz at codes 0, 16 and 31 at tt
       (76.8, 126.0 and 173.5 Hz at ff_hot). Codes 11, 17 and 7 at tt,
       ss_cold and ff_hot, and 11 to 13 in 20 samples at tt. Closed.
   * - DR-4
     - A 7 Hz REF filter cannot be built, and without it supply rejection
       failed at 38.9 dB.
     - High
     - REF from a cascoded PMOS mirror of IBIAS into rppd to VSS. The
       ss_cold operating point with the thick-oxide pair is in S-1.
     - ``psrr`` bench: 40.1 to 40.9 dB over the corners, met with little
       margin (S-3). One-off operating-point runs at ss_cold with the inputs
       at REF (0.382 V there), outside CI: OTA tail 65 mV and input pair
       195 mV above saturation, NMOS output mirror 24 mV. The transconductor
       at code 31 with its inputs at 0.44 V keeps its tail 136 mV below VDD,
       and its deepest divider leg has 56 mV across it.
   * - DR-5
     - A pad source returned to VSS made REF ripple differential, and the
       electrode's diodes were silent in .noise.
     - Medium
     - Every afe and channel bench returns the pad source and the tissue node
       to REF. The noise bench adds 4kT/r_d across the electrode diodes.
     - ``noise`` bench lists the electrode's share: 1.68 uVrms at tt.
   * - DR-6
     - The picoamp nodes were still settling when INIT ended.
     - Medium
     - INIT lasts 512 clocks with FAST for the first 32.
     - ``startup`` bench at code 0: the transconductor tail is within
       0.011 % of its final value at the end of INIT at tt, and 0.003 % at
       ff_hot. Closed.
   * - R2-1
     - The recovery row could read zero if the pulse came before the output
       settled after INIT.
     - High
     - The pulse comes 10.3 ms after INIT ends, and the bench prints the
       drift of the pre-pulse level (prepulse_drift_uv).
     - ``recovery`` bench: fixed.
   * - R2-2
     - A stimulation pulse during INIT was undefined.
     - Medium
     - In INIT, STIM opens S_ser while S_rst stays closed and the count
       continues. A guard time still running at the end of INIT leads to
       BLANK and RECONNECT.
     - ``seq`` bench, directed case "STIM early in INIT": fixed.
   * - R2-3
     - The transconductor and the divider were centred on different codes.
     - High
     - gm_f is 258 pS at code 10 at tt, 184 pS at code 0 and 412 pS at
       code 31.
     - ``trim`` bench: fixed.
   * - R2-4
     - The recovery benches did not use the trimmed code.
     - Medium
     - The recovery bench runs the trim search of its own corner or sample
       at 27 C and 1.2 V in the same ngspice run, then the transient at that
       code from the channel's DC solution (doc/notes/recovery_start.rst).
     - ``recovery`` bench: 12.2 to 20.2 uV over the corners, pre-pulse drift
       at most 2.6 uV. Closed.
   * - R2-5
     - The leak bench left out the pad cell that the budget counts.
     - Medium
     - The kit's sg13g2_IOPadAnalog sits between the source and PAD, with
       IOVDD at 3.3 V.
     - ``leak`` bench: fixed. The row now fails on the pad cell's own
       leakage (S-4).
   * - S-1
     - Thin-oxide gates on X tunnel tens of picoamps at 70 C.
     - High
     - Thick-oxide OTA pair and S_rst dummy, REF lowered to 0.35 V for the
       pair's headroom.
     - ``leak`` bench and doc/notes/thin_oxide_gate_current.rst: fixed.
   * - S-2
     - REF noise reached the input through the electrode divider.
     - High
     - 1:1 REF sink and 400 um2 mirror devices.
     - ``noise`` bench: 5.99 uVrms at tt, 6.35 uVrms at ff_hot. Open at
       ff_hot.
   * - S-3
     - The transconductor's gate-to-well capacitance couples the supply into
       X.
     - Medium
     - None that kept the operating point. Wells that follow each gate were
       tried and lost convergence.
     - ``psrr`` bench: met with 0.1 dB of margin at ff_hot. Open.
   * - S-4
     - The kit's analog pad cell leaks 216 pA at tt and 70 C.
     - High
     - None yet.
     - ``leak`` bench: open, in the pending list.
   * - S-5
     - ngspice finds no DC operating point in some AC runs.
     - Medium
     - rshunt of 1 POhm, complete hints per corner, and in the trim search
       a continuation through the FAST boost (doc/notes/convergence.rst).
     - ``trim`` and ``recovery`` benches converge at every corner and in
       every sample. Closed.
