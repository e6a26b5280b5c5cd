Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and the
faults below were found by working concrete cases through it. A second review
of the plan added cases R2-1 to R2-5, and simulation of the first cut added
S-1 to S-5. The review of the first channel (Design review of the plan,
second round) added DR-7 to DR-16, and the review of the signed-off channel
(third round) DR-17 to DR-25, and the repairs that followed added I-5
to I-7; the layout and the crossings added S-6 to S-8, and the model bench
and the mismatch runs added S-9 and S-10. The recovery bench with the reset
switch extracted added DR-26. Each line names the run that shows it closed,
or states why it is still open.

Unless a line says otherwise, figures come from ``signoff run
signoff/shoal_front.toml -j 8`` on commit 5727e77 (the last run before the
pad guard and the model; the README quotes the sign-off run of the latest
change), in which ota, fb_gm and cap_array are simulated
from their extracted netlists (Magic, with their wiring capacitance) and
every other block from its schematic. Signoff labels such rows "met on the
schematic", since the core is not extracted whole. Earlier figures in a line
name their own run. The same rows with every block from its schematic, which
must keep margin for the extracted core, were not rerun for the later
changes.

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
     - ``recovery`` bench at the trimmed code, ten samples each at tt and at
       ff_hot (70 C): 1.2 to 51.3 uV, worst in ff_hot sample 5
       (doc/notes/recovery_step.rst). ``leak`` bench: OUTP minus X is
       0.82 mV at tt and 0.72 mV at ff_hot, 70 C. Closed.
   * - DR-3
     - The trim range missed a part 36 % slow.
     - High
     - The divider gives (0.71 + 0.0285 code) times nominal with a fixed part
       of 25 units, and the transconductor is centred on code 10 (R2-3).
     - ``trim`` bench: 66.6, 109.3 and 150.6 Hz at codes 0, 16 and 31 at tt
       (58.5 to 132.6 Hz at ss_cold, 76.3 to 172 Hz at ff_hot). Codes 11, 17
       and 7 at tt, ss_cold and ff_hot, and 10 to 13 in 20 samples at tt,
       after trim 93.9 to 106.0 Hz. Closed.
   * - DR-4
     - A 7 Hz REF filter cannot be built, and without it supply rejection
       failed at 38.9 dB.
     - High
     - REF from a cascoded PMOS mirror of IBIAS into rppd to VSS. The
       ss_cold operating point with the thick-oxide pair is in S-1.
     - ``psrr`` bench: 48.0 to 56.2 dB over the corners (DR-7, S-6), 49.8
       to 49.9 dB in ten samples at tt. One-off operating-point runs at ss_cold with the inputs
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
       Closed.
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
     - ``recovery`` bench: 11.2, 16.3 and 34.9 uV at ss_cold, tt and
       ff_hot, pre-pulse drift at most 2.4 uV (row prepulse_drift, at most
       10 uV). Closed.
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
     - ``noise`` bench: closed by DR-8.
   * - S-3
     - The transconductor's gate-to-well capacitance couples the supply into
       X.
     - Medium
     - The transconductor senses OUTP against REF (DR-7).
     - ``psrr`` bench: closed by DR-7.
   * - S-4
     - The kit's analog pad cell leaks 216 pA at tt and 70 C.
     - High
     - The pad cell sits on GUARD (DR-12).
     - ``leak`` bench: closed by DR-12.
   * - S-5
     - ngspice finds no DC operating point in some AC runs.
     - Medium
     - rshunt of 1 POhm, complete hints per corner, and in the trim search
       a continuation through the FAST boost (doc/notes/convergence.rst).
     - ``trim`` and ``recovery`` benches converge at every corner and in
       every sample. Closed; see also DR-15 and S-8.
   * - DR-7
     - The transconductor's gate on X coupled about 0.18 pF of supply into X:
       supply rejection 40.07 dB at ff_hot.
     - High
     - fb_gm senses OUTP against REF and drives X, so no gate sits on X
       (doc/notes/fbgm_supply_coupling.rst). The S_rst dummy on X, thick
       oxide since DR-11, has its gate on RST_B at VDD and gives back about
       12 dB of the rejection won; the row keeps 2 dB over 46 at ff_hot.
     - ``psrr`` bench: 49.8, 56.2 and 48.0 dB at tt, ss_cold and ff_hot,
       49.75 to 49.87 dB in ten samples, against 46 dB on the schematic.
       Closed. The planted fault fbgm_reference_on_x (the reference input
       wired back to X) reads 37 to 38 dB and fails the row.
   * - DR-8
     - Noise 5.99 uVrms at tt and 6.35 at ff_hot.
     - High
     - REF is filtered after it is made (antiparallel subthreshold PMOS into
       20 pF) and buffered; the OTA runs its output branches at the tail's
       half (B = 1) with smaller input devices, and its tail mirror at 1:6
       from a 400 um2 diode instead of 1:33 (doc/notes/ref_noise.rst,
       doc/notes/ota_noise.rst). No mirror gate is filtered, so DR-9 needs
       only the reference filter's bypass. The noise bench prints the
       grouped table.
     - ``noise`` bench: 4.30, 3.98 and 4.87 uVrms at tt, ss_cold and ff_hot,
       against 5.0 on the schematic. Closed. At tt the groups are OTA NMOS
       mirrors 2.24, transconductor 2.11, OTA pair 1.99, electrode 1.68,
       OTA PMOS mirror 1.36 uV (``signoff sim ... noise --corner tt`` on
       commit 5d7423b, whose merged OTA devices carry the schematic's names).
       The 4.5 uV stretch row is missed at ff_hot.
   * - DR-9
     - Filtered mirror gates would hold REF off for about 8 ms after
       power-up.
     - High
     - FAST, which is high while RST_N is low and for 32 clocks after,
       closes a thick-oxide switch across the reference filter; the step on the filtered node when FAST falls is a
       row of the project's own (fast_step, at most 1 mV).
     - ``startup`` bench: settling 0.040, 0.081 and 0.027 ms at tt, ss_cold
       and ff_hot; step 0.028, 0.013 and 0.046 mV. Closed.
   * - DR-10
     - The held plate leaked about 155 pA at 70 C, and the bench electrode's
       diodes scaled with temperature.
     - High
     - Thick-oxide S_ser with a thick-oxide dummy; the bench electrode keeps
       XTI and EG at zero (doc/notes/held_plate_leakage.rst).
     - One-off operating point of blank_sw (schematic): TOP takes at most
       1.81 pA at ff_hot against 17 pA. ``recovery`` bench: 34.9 uV at
       ff_hot. Closed.
   * - DR-11
     - A thin-oxide dummy of S_rst on X would tunnel about 1.7 pA into X.
     - High
     - S_rst and its dummies are sg13_hv_nmos. S_rst is 60/0.45 um: 26 kOhm
       at ss_cold, not below 2 kOhm as the plan asks, because the margin
       depends less on it than the plan assumed
       (doc/notes/reset_switch_thick_oxide.rst).
     - ``stab`` bench, reset mode: 53.4, 56.8 and 51.2 deg at tt, ss_cold
       and ff_hot, against 45. Closed, with the deviation from the plan's
       2 kOhm written down.
   * - DR-12
     - The kit's pad cell leaks more than the whole 200 pA budget.
     - High
     - The block pad_guard joins PAD to GUARD through two anti-parallel
       P+/n-well junctions of 200 um2, and a follower with a 0.1 uA tail
       from the bias block holds GUARD at REF. The pad cell sits on GUARD
       inside afe, with IOVDD as a new port (note: Leakage of the kit's analog
       pad cell).
     - ``leak`` bench, ``signoff sim signoff/shoal_front.toml leak --corner
       C -j 1`` on commit 67f4526: 2.36, 2.57 and 3.32 pA at tt, ss_cold and
       ff_hot (70 C), GUARD 4.1 to 4.6 mV below REF. The follower keeps
       87.6 deg of margin or more (``stab``, commit 012b7c3). On commit
       67f4526 recovery at ff_hot reads 32.3 uV, and 5.8 to 49.7 uV over ten
       samples, and power reads 20.64 uW at tt. Closed; was 225.8, 396.4 and
       1249.3 pA.
   * - DR-13
     - The OTA offset is about ten times the plan's figure.
     - Medium
     - The recovery budget carries it, and the mismatch run of recovery is
       made at tt and at ff_hot.
     - ``recovery`` bench, ten samples each at tt and ff_hot: at most
       51.3 uV against 100. Closed.
   * - DR-14
     - REF carries the transconductor's well coupling.
     - Minor
     - The psrr bench prints REF's own ripple at 5 kHz.
     - ``psrr`` bench: -50.6, -52.0 and -48.8 dB at tt, ss_cold and ff_hot
       (see S-6 for ss_cold). Closed.
   * - DR-15
     - The trim search found no operating point on the slow process and in
       8 of 20 samples.
     - High
     - The search reaches each code through the FAST boost and a DC sweep
       of it, under a temporary shunt where needed
       (doc/notes/convergence.rst).
     - ``trim`` bench: every corner and all 20 samples give a code (7 to 17)
       and a corner (93.9 to 106.0 Hz). Closed.
   * - DR-16
     - The pad was still settling when the recovery pulse came.
     - High
     - The recovery bench starts from the channel's DC solution at the
       trimmed code (doc/notes/recovery_start.rst); row prepulse_drift of
       the project's own, at most 10 uV.
     - ``recovery`` bench: pre-pulse drift 1.6, 0.8 and 2.4 uV at tt,
       ss_cold and ff_hot. Closed.
   * - I-5
     - The gm/ID tables printed points below the peak that are no bias
       points.
     - Medium
     - The lookup searches only above the peak and marks a gm/ID that the
       device does not reach (doc/notes/gmid_unreachable.rst).
     - ``make build`` and tests/test_gmid.py. Closed; the sizing comments
       were read again and none rests on such a point.
   * - I-6
     - The channel with its sequencer at transistor level stood in the
       pending list.
     - Medium
     - The plan's whole-channel bench is the gate-level netlist in Icarus
       through d_cosim with the kit's buffers at transistor level
       (doc/notes/sequencer_transistor_level.rst).
     - Left the pending list. Closed.
   * - I-7
     - ``make test`` and CI stopped at pip's externally-managed-environment.
     - Medium
     - ``make setup`` makes the build's own virtual environment
       (build/venv), first on PATH for everything that the Makefile and CI
       start.
     - ``.ci/run`` on a clean clone with an empty HOME. Closed.
   * - S-6
     - REF's buffer had 9 mV across its tail at 1.08 V, so REF carried
       -24.3 dB of the supply ripple at ss_cold.
     - Medium
     - The buffer's pair is 400/2 um, deeper in weak inversion
       (doc/notes/ref_buffer_headroom.rst).
     - ``psrr`` bench: REF ripple -52.0 dB at ss_cold. Closed.
   * - S-7
     - With the extracted OTA, OUTP moved 4 to 9 mV with the solver's path.
     - High
     - The OTA's parallel fingers are merged before simulation, and the
       merged devices take the schematic's names
       (doc/notes/extracted_ota_fingers.rst).
     - ``startup`` 0.081 ms at ss_cold, ``leak`` OUTP minus X at most
       0.82 mV. Closed.
   * - S-8
     - Operating-point hints chosen by supply sent the slow process at
       1.32 V into a wrong operating point, and the stab bench at ss_cold
       fell back to a transient one.
     - Medium
     - One set of hints from ss_cold for every corner, checked by ``make
       nodeset`` at every corner and crossing; 1000 Newton iterations per
       operating point (doc/notes/convergence.rst).
     - ``make -j4 crossings`` (doc/crossings.rst): every crossing converges
       and meets its rows but pad leakage and the noise stretch. Closed.
   * - S-9
     - The model bench's block runs, started from the afe's hints, found a
       second state at 0 C (REF tens of millivolts off, no tail current in
       the transconductor), and the first parameters at ff_hot were taken at
       the header's 70 C instead of the trim point's 27 C (model 7.4 % off the
       transistors).
     - Medium
     - The block runs find their operating point as the trim bench does,
       through the FAST boost and a sweep of it, the divider is swept on its
       own, and the bench checks each analysis's temperature (doc/model.rst).
     - ``make trim-yield`` on commit 8bfd489: model agreement 0.10, 0.44 and
       1.11 % at tt, ss_cold and ff_hot, 0.33 to 2.18 % in 19 samples.
       Sample 5 found no operating point at 0 C and 1.32 V, one of the held
       conditions of the yield, and is listed in the yield's report. Open for
       that sample.
   * - S-10
     - With mismatch at ss_cold, the psrr bench found no operating point in
       samples 8 and 10 and fell back to a transient one, reading 13.9 and
       14.2 dB. The stab bench's reset mode takes its operating point the same
       way at ss_cold without mismatch.
     - Low
     - None yet. The specification draws mismatch at tt, where every sample
       converges, and the hints are checked at each corner and crossing
       without mismatch only.
     - ``signoff sim signoff/shoal_front.toml psrr --corner ss_cold`` with
       ten samples, on the extracted core before the pad guard. Open; not a
       row of the specification.
   * - DR-17
     - The X-side reset dummy, held on from RST_B while recording, carried
       the supply into X and set the supply rejection (47.97 dB at ff_hot on
       the extracted core).
     - High
     - The dummy's gate is driven from VQ, a node that a thick-oxide switch
       samples from VDD at every reset and a 5 pF MIM holds while recording,
       with a 3 pA keeper (doc/notes/reset_dummy_drive.rst). Own rows
       psrr_margin and psrr_margin_mismatch, at least 56 dB, and the planted
       fault vq_tied_to_vdd.
     - ``psrr`` bench in the sign-off run of this change (``signoff run signoff/shoal_front.toml -j 8``, SIGNOFF PASS, with ota, fb_gm and cap_array extracted): 61.7, 61.9 and 60.6 dB at tt, ss_cold and ff_hot, 61.5 to 61.7 dB in ten samples, and the planted fault caught. The target of 58 dB is met
       on the schematic of the new leaves and, in the sign-off run of DR-26's
       fix, on their extraction: 61.9, 62.2 and 60.9 dB at tt, ss_cold and
       ff_hot, 61.8 to 62.0 dB in ten samples. Closed.
   * - DR-18
     - The kit's pad cell sat inside afe, but it is a pad-ring cell.
     - Medium
     - The pad cell moved into every bench's fixture on the new GUARD port
       of afe and shoal_front, and IOVDD left the macro's ports; blank_sw is
       split into ser_sw and rst_sw.
     - ``leak`` and ``stab`` benches in the sign-off run of this change (``signoff run signoff/shoal_front.toml -j 8``, SIGNOFF PASS, with ota, fb_gm and cap_array extracted): pad leakage 2.35 to 3.34 pA,
       the guard follower's margin 87.6 deg at least, as before. Closed.
   * - DR-19
     - Mismatch sample 5 had no DC operating point at 0 C and 1.32 V in the
       model bench's block run.
     - Medium
     - Not investigated in this round; the power-up transient of that
       sample was not run.
     - ``make trim-yield`` was not rerun. Open.
   * - DR-20
     - Recovery, function and power were never run at the crossings.
     - Medium
     - Not run in this round.
     - Open.
   * - DR-21
     - The reset-mode margin was 51.3 deg at ff_hot before the switches
       were drawn.
     - Medium
     - Printed after each leaf was drawn.
     - ``stab`` bench: 51.35 deg at ff_hot with ser_sw, rst_sw and
       trim_div extracted and their fingers merged (``signoff sim
       signoff/shoal_front.toml stab``, a run of this change that was not
       kept), 51.33 deg on their schematics in the sign-off run of this change (``signoff run signoff/shoal_front.toml -j 8``, SIGNOFF PASS, with ota, fb_gm and cap_array extracted). Closed while the
       margin stays above 48 deg.
   * - DR-22, DR-23
     - A filtered level for the dummy's driver starts at 0 V at power-up and
       sags under any DC draw.
     - High
     - VQ is sampled, not filtered; the driver's pull-down is thick oxide;
       the switch opens after about 115 to 260 ns; the keeper holds VQ within
       microvolts of VDD (doc/notes/reset_dummy_drive.rst).
     - ``startup`` bench in the sign-off run of this change (``signoff run signoff/shoal_front.toml -j 8``, SIGNOFF PASS, with ota, fb_gm and cap_array extracted): VQ less VDD is 0 mV at the end
       of INIT and -0.08 to +0.21 mV 7 ms into RECORD; rst_sw's own row, VQ's
       step at the RECORD edge on its extraction, 0.23 to 0.49 mV against
       1 mV (``signoff run signoff/rst_sw.toml``). The train of 20 pulses
       at 100 Hz was not run. Open for the pulse train.
   * - DR-24
     - The macro's LVS reference is not the sequencer that was placed.
     - Medium
     - For the assembled macro, which is not built yet.
     - Open.
   * - DR-25
     - Grounded wire loads hide the coupling into X, and X would cross the
       array.
     - High
     - blank_sw is split into ser_sw and rst_sw, drawn as leaves of their
       own. With their extraction in the channel, the leak bench's blanking
       setting found no operating point until their single fingers were
       merged, and the whole-channel ramp benches stopped in the pad cell
       until its ``sub!`` was tied to ground (doc/notes/extracted_switches.rst).
       The channel now simulates all three from their extraction. The
       coupling among the macro's nets waits for the assembly.
     - Open.
   * - DR-26
     - Recovery at ff_hot missed 100 uV, nominally and in nine of ten
       samples, with rst_sw extracted.
     - High
     - Both dummies driven from RST inside rst_sw, S_rst's gate through a
       transmission gate (doc/notes/record_edge_charge.rst).
     - Own rows record_step and recovery_margin; sign-off run of the fix.
   * - DS-1
     - The documents gave supply rejection without its 50 Ohm source, no
       order of IBIAS and RST_N, and an earlier reset switch's figures.
     - Low
     - Both conditions stated; figures from the run of 2ade0be.
     - Datasheet and README. Closed.
