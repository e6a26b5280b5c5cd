# shoal-front

shoal-front is a neural recording channel for the IHP SG13G2 process, delivered
as a hard macro. It takes one electrode pad to one buffered output on a shared
bus. An AC-coupled capacitive-feedback preamplifier gives 34 dB from 100 Hz to
5 kHz, a picoamp feedback transconductor of thick-oxide devices sets the
high-pass corner near 100 Hz and is trimmed in production by a five-bit current
divider, and a small sequencer blanks the input around each stimulation pulse.
Every block runs from the 1.2 V supply that the stimulator logic shares, so each
node that sets the signal is referred to ground or to REF, a current into a
resistor to ground.

```
 PAD --[pad_guard]--[esd_in]-- IN --S_ser--+-- TOP ==C1== X --(-)[ota]-- OUTP --[buffer]--[mux_tg]-- OUT
        |                                  dummies      |  ==CF==   |                          (bus, 3 pF)
      GUARD, held at REF, to the kit's analog pad cell in the pad ring
                                                        +--S_rst----+
                                                        +--[fb_gm]--+   tail from [trim_div] <- TRIM[4:0]
 REF = 0.35 V: a mirrored current into rppd, filtered and buffered --> ota (+), fb_gm (-), tissue node, GUARD
 IBIAS --> [bias] --> ota, buffer, pad_guard, trim_div unit current (x100 while FAST), REF
 CLK, STIM, RST_N --> [blank_seq] --> SER, SER_B, RST, RST_B, FAST          SEL --> mux_tg
```

C1 is 50 units and CF one unit of 400 fF of cap_cmim, so the gain is C1/CF. The
OTA is a cascoded current-mirror OTA with an sg13_hv_pmos input pair in weak
inversion, because thin-oxide gates on X tunnel tens of picoamps at 70 C. The
high-pass corner is gm_f/(2 pi CF), with gm_f about 250 pS at code 10. The
transconductor senses OUTP against REF and drives X, so that no gate sits on
X. The reset switch's dummy on X takes its gate from VQ, a node sampled from
VDD at every reset and held on a MIM while recording, so that it carries no
supply ripple into X. The kit's analog pad cell leaks up to 1.3 nA at 70 C,
so the integrator places it in the pad ring on GUARD, which a follower in the
macro holds at REF; GUARD reaches PAD only through two anti-parallel P+/n-well
junctions that see tens of millivolts.

## Results

The figures come from `signoff run signoff/shoal_front.toml -j 8` on commit
c16d849, which adds the substrate tie columns of the OTA and fb_gm; the run
ends `SIGNOFF PASS`: 33 of 33 rows and
the four planted faults of that configuration. There the six drawn blocks,
ota, fb_gm, cap_array, trim_div, ser_sw and rst_sw, are simulated from their
extracted netlists (Magic, wiring capacitance included, the parallel fingers
of ota, ser_sw and rst_sw merged) and every other block from its schematic,
so signoff labels the rows "met on the schematic". The worst value over the
corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C) is
given, with mismatch rows over fixed-seed samples. The whole-channel rows
(function, startup, recovery, power) run every analog block at transistor
level with the synthesised sequencer netlist in Icarus and its last-stage
cells on transistors. A run with every block from its schematic was not
repeated for the present circuit.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain at 1 kHz, preamplifier | 32.5 to 34.3 dB | 34.04 dB | ss_cold | met |
| input-referred noise, 100 Hz to 5 kHz | at most 6 uVrms | 4.88 uVrms | ff_hot | met |
| noise, stretch | at most 4.5 uVrms | 4.88 uVrms | ff_hot | missed (3.98 to 4.88) |
| supply rejection, 100 Hz to 5 kHz, with a 50 Ohm source at the pad; lower with the electrode attached | at least 40 dB | 60.86 dB | ff_hot | met |
| the same, 10 samples | at least 40 dB | 61.78 dB | tt | met |
| the same with margin (own row) | at least 56 dB | 60.86 dB | ff_hot | met |
| the same with margin, 10 samples (own row) | at least 56 dB | 61.78 dB | tt | met |
| supply rejection at 100 kHz, 50 Ohm source, stretch | at least 30 dB | 35.47 dB | ff_hot | met |
| phase margin, recording | at least 60 deg | 88.4 deg | ff_hot | met |
| phase margin, reset | at least 45 deg | 51.3 deg | ff_hot | met |
| phase margin, pad guard follower (own row) | at least 60 deg | 87.6 deg | ss_cold | met |
| high-pass corner after trim | 75 to 125 Hz | 94.5 (ff_hot) to 106.6 Hz (ss_cold) | all | met |
| high-pass corner after trim, 20 samples | 75 to 125 Hz | 96.2 to 99.2 Hz | tt | met |
| trim code found | 1 to 30 | 7 (ff_hot) to 17 (ss_cold) | all | met |
| trim code found, 20 samples | 1 to 30 | 10 to 13 | tt | met |
| model agreement, trimmed corner | at most 10 % | 4.08 % | ff_hot | met |
| fixed part of the trim divider (own row) | 24 to 26 steps | 24.91 | ff_hot | met |
| function, tissue to bus at 1 kHz | 31.0 to 34.3 dB | 33.24 to 33.32 dB | all | met |
| start-up settling | at most 1 ms | 0.082 ms | ss_cold | met |
| recovery 1 ms after blanking | at most 100 uV | 15.9 uV | ss_cold | met |
| recovery, 10 samples each at tt and ff_hot | at most 100 uV | 50.3 uV | tt | met |
| recovery with 40 uV left for the macro's wiring (own row) | at most 60 uV | 15.9 uV | ss_cold | met |
| the same, 10 samples each at tt and ff_hot (own row) | at most 60 uV | 50.3 uV | tt | met |
| OUTP's step at the RECORD edge (own row) | -0.5 to 0.5 mV | 0.18 mV | ff_hot | met |
| output excursion after the pulse | at most 200 mV | 30.2 mV | ff_hot | met |
| pad leakage at 70 C | at most 200 pA | 3.38 pA | ff_hot | met |
| power at typical | at most 22 uW | 20.64 uW | tt | met |
| sequencer bench, failures | 0 | 0 | Icarus | met |
| sequencer reset, unknown outputs | 0 | 0 | Icarus | met |
| sequencer setup / hold slack | at least 0 ns | 9997.9 / 0.098 ns | flow | met |
| sequencer routing violations | 0 | 0 | flow | met |
| step on the filtered reference when FAST falls (own row) | at most 1 mV | 0.046 mV | ff_hot | met |
| pre-pulse drift of the recovery baseline (own row) | at most 2 uV | 0.17 uV | ss_cold | met |

Recovery reads 15.6, 15.9 and 7.3 uV at tt, ss_cold and ff_hot, at most
49.3 uV over ten samples at ff_hot and 50.3 uV over ten at tt, within the 60 uV of the own
margin rows, which keep 40 uV of the specification's 100 for the wiring of
the assembled macro. Both dummies of the reset switch turn on from RST inside
the cell while S_rst's gate falls, and OUTP's step at the RECORD edge reads
at most 0.18 mV over the corners (doc/notes/record_edge_charge.rst). The worst samples are set by the gap
between OUTP during the reset and before the pulse, which the OTA's and the
transconductor's offsets set. With the time step quartered
(`make recovery-reference`, run on commit c16d849) ff_hot reads 4.6 uV against 7.3 uV.

Every supply rejection row comes from the psrr bench, which drives the pad
from a 50 Ohm source returned to REF, at code 10. With the electrode
attached the pad is no longer held at REF and the rejection is lower; no
bench measures it so. The bench takes its worst over its points at 20 a
decade, the last of which below 5 kHz is 4.47 kHz; its curve at 5.02 kHz
reads 60.01 dB at ff_hot.

The model's agreement at ff_hot reads 4.08 %. It read 1.65 % before commits
dfe940a and 2ade0be, with the transistors' trimmed corner there at 93.4 Hz
against 94.5 Hz now; the cause was not looked into.

The model's trim yield, 10000 draws at each process corner with the mismatch
of the model bench's transistor samples, passed every draw on the circuit of commit ee7e382
(`make trim-yield`, doc/trim_yield.rst); it was not rerun since. The sign-off run also
catches the planted faults: the transconductor's reference wired to X
(supply rejection), the divider's 16-unit fixed leg left out (the divider's
fixed part), the VQ sample switch's gate on VSS so that the reset dummy is
driven from VDD again (the supply rejection margin), RECONNECT one clock short
(the sequencer bench), an open unit capacitor in the array's layout (LVS of
cap_array), and an open leg in the divider's layout (LVS of trim_div).

The drawn blocks have their own configurations: `signoff/cap_array.toml`
(ratio of C1 to CF), `signoff/fb_gm.toml` (gm_f), `signoff/ota.toml` (DC
gain of at least 60 dB), `signoff/trim_div.toml` (the divider's fixed part
and its least code step), `signoff/ser_sw.toml` (S_ser's on-resistance and
the held TOP's leakage) and `signoff/rst_sw.toml` (VQ's step at the RECORD
edge), each with DRC, LVS and extraction of its layout. The channel's
configuration simulates all six drawn blocks from their extraction
(doc/notes/extracted_switches.rst).
The kit's DRC deck, which `signoff` runs, passes a whole diffusion under the
latch-up rule LU.b once any part of it is within 20 um of a substrate tie.
`make latchup`, which `make test` runs, holds every part of each drawn
block's N+Activ outside NWell to that limit (scripts/latchup.py) and prints
the worst distance of each block.
The crossings of the specification's ranges (slow and cold at high supply,
fast and hot at low supply, passives against devices) are in
`doc/crossings.rst`, from commit 41eb094; they were not rerun since.

Every row that is not met, and every part of the specification that is not
built yet, stands in `signoff/pending` with its figure and reason; the list
is empty.
`doc/datasheet.rst` gives every corner, `doc/design_review.rst` lists the
faults found in the plan, in simulation and in layout, and `doc/notes/` holds
a short note on each design failure.

## Set-up

The project needs the tools of this machine: ngspice 45 with XSPICE and its
Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD-flow-scripts in
`$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, KLayout (for the
kit's PCells), Python 3 with its venv module, and `signoff`, the sign-off
command, which also runs the DRC, LVS and extraction of the drawn blocks.
`make setup` makes the build's own virtual environment in `build/venv` with
the packages of `requirements.txt` (NumPy, pytest, gdstk, Matplotlib), and
the Makefile and CI put it first on PATH. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is in the pending list.

Two commands set up and run everything:

```
make tt     # builds from source and runs the whole channel at typical
make test   # builds from source and runs the tests
```

`make signoff` runs every check of `signoff/shoal_front.toml`, which CI
(`.ci/run`) also does.

`make trim-yield` runs the model bench at the three corners and in 20
mismatch samples (about 15 minutes on 8 cores, too long for CI) and writes
the model's trim yield to doc/trim_yield.rst. `make -j4 crossings` runs the
short benches at the crossings of the ranges.
`make recovery-reference` runs the recovery bench at ff_hot once more with
its transient's print step and largest step quartered
(signoff/reference/recovery.toml, about 6 minutes of one core, outside CI),
to show how far the recovery figure depends on the step.

`make plots` draws the datasheet plots in `doc/plots` from the folder of the
last sign-off run. It never simulates, and it stops on a missing or
unreadable file. Other run folders go in `PLOT_RUNS`, which is searched in
order for each bench and corner, and a subset of the plots (gain, noise,
psrr, hp_corner, recovery) in `PLOTS`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per leaf block, and the composites preamp, afe and shoal_front |
| rtl | the sequencer in SystemVerilog |
| benches | ngspice decks of the sign-off rows, and the d_cosim wrapper of the sequencer |
| scripts | gm/ID tables, synthesis and conversion of the sequencer, the trim, recovery and model benches, the trim yield, the operating-point hints, the drawn blocks' benches, the merging of extracted fingers, the latch-up check of the layouts and the datasheet plots |
| model | the Python model of the channel (doc/model.rst) |
| layout | one gdstk script a drawn block (ota, fb_gm, cap_array, trim_div, ser_sw, rst_sw) and kit.py, which places the kit's PCells and draws vias and pins |
| flow | the stock OpenROAD flow on the sequencer |
| tests | pytest tests, Icarus benches of the sequencer, and their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet, the design review, the crossings, the notes on design failures, the layout plots and the datasheet plots (doc/plots) |
| mk | Makefile parts: layout, crossings, trim yield, plots, the recovery reference |
