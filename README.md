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
      GUARD, held at REF, with the kit's analog pad cell (IOVDD 3.3 V)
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
X. The kit's analog pad cell leaks up to 1.3 nA at 70 C, so it sits on GUARD,
which a follower holds at REF, and reaches PAD only through two anti-parallel
P+/n-well junctions that see tens of millivolts.

## Results

The column "Extracted core" comes from `signoff run
signoff/shoal_front.toml -j 8` on commit ac4c724, which ends `SIGNOFF PASS`.
There the drawn blocks ota, fb_gm and cap_array are simulated from their
extracted netlists (Magic, wiring capacitance included; the OTA's parallel
fingers merged) and every other block from its schematic, so signoff labels
the rows "met on the schematic": the core is not extracted whole. The column
"Schematic" comes from `signoff sim signoff/shoal_front.toml ac noise psrr
stab trim recovery model --schematic -j 8` on commit c54c565, with every
block from its schematic. The schematic keeps margin for the extracted core:
supply rejection at least 46 dB and noise at most 5.0 uVrms at every corner
and sample (shoal-front architecture, section Budgets), and recovery at most
70 uV at each corner. The worst value over the corners tt (1.2 V, 27 C),
ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C) is given, with mismatch rows
over fixed-seed samples. The whole-channel rows (function, startup,
recovery, power) run every analog block at transistor level with the
synthesised sequencer netlist in Icarus. The model agreement compares the
Python model's trimmed corner with the transistors'.

| Row | Limit | Extracted core | Where | Schematic | Status |
|---|---|---|---|---|---|
| gain at 1 kHz, preamplifier | 32.5 to 34.3 dB | 34.07 dB | ss_cold | 34.00 to 34.05 dB | met |
| input-referred noise, 100 Hz to 5 kHz | at most 6 uVrms | 4.88 uVrms | ff_hot | 4.95 uVrms | met |
| noise, stretch | at most 4.5 uVrms | 4.88 uVrms | ff_hot | 4.95 uVrms | missed (4.30 at tt) |
| supply rejection, 100 Hz to 5 kHz | at least 40 dB | 47.97 dB | ff_hot | 47.95 dB | met |
| supply rejection, 10 samples | at least 40 dB | 49.67 dB | tt | 49.75 dB | met |
| supply rejection at 100 kHz, stretch | at least 30 dB | 35.03 dB | ff_hot | 35.16 dB | met |
| phase margin, recording | at least 60 deg | 88.4 deg | ff_hot | 88.3 deg | met |
| phase margin, reset | at least 45 deg | 51.3 deg | ff_hot | 51.2 deg | met |
| phase margin, pad guard follower (own row) | at least 60 deg | 87.6 deg | ss_cold | 87.5 deg | met |
| high-pass corner after trim | 75 to 125 Hz | 93.4 (ff_hot) to 106.0 Hz (ss_cold) | all | 94.5 to 106.6 Hz | met |
| high-pass corner after trim, 20 samples | 75 to 125 Hz | 96.6 to 99.3 Hz | tt | 96.8 to 99.2 Hz | met |
| trim code found | 1 to 30 | 7 (ff_hot) to 17 (ss_cold) | all | 7 to 17 | met |
| trim code found, 20 samples | 1 to 30 | 10 to 13 | tt | 10 to 13 | met |
| model agreement, trimmed corner | at most 10 % | 1.11 % | ff_hot | 3.91 % | met |
| fixed part of the trim divider (own row) | 24 to 26 steps | 24.91 | ff_hot | schematic block | met |
| function, tissue to bus at 1 kHz | 31.0 to 34.3 dB | 33.27 to 33.35 dB | all | not run | met |
| start-up settling | at most 1 ms | 0.081 ms | ss_cold | not run | met |
| recovery 1 ms after blanking | at most 100 uV | 32.3 uV | ff_hot | 24.3 uV | met |
| recovery, 10 samples each at tt and ff_hot | at most 100 uV | 49.7 uV | ff_hot | 64.1 uV | met |
| output excursion after the pulse | at most 200 mV | 27.4 mV | ff_hot | 29.5 mV | met |
| pad leakage at 70 C | at most 200 pA | 3.32 pA | ff_hot | not run | met |
| power at typical | at most 22 uW | 20.64 uW | tt | not run | met |
| sequencer bench, failures | 0 | 0 | Icarus | | met |
| sequencer reset, unknown outputs | 0 | 0 | Icarus | | met |
| sequencer setup / hold slack | at least 0 ns | 9997.9 / 0.098 ns | flow | | met |
| sequencer routing violations | 0 | 0 | flow | | met |
| step on the filtered reference when FAST falls (own row) | at most 1 mV | 0.046 mV | ff_hot | not run | met |
| pre-pulse drift of the recovery baseline (own row) | at most 10 uV | 2.4 uV | ff_hot | 2.4 uV | met |

The fixed part of the trim divider comes from `signoff sim
signoff/shoal_front.toml divider -j 3` on commit c54c565 (the divider alone,
a schematic block). The model's trim yield, 10000 draws at each process
corner with the mismatch of the model bench's transistor samples, passes
every draw (`make trim-yield`, doc/trim_yield.rst). The sign-off run also
catches the five planted faults: the transconductor's reference wired to X
(supply rejection), the divider's 16-unit fixed leg left out (the divider's
fixed part), RECONNECT one clock short (the sequencer bench), an open unit
capacitor in the array's layout (LVS of cap_array), and an open leg in the
divider's layout (LVS of trim_div).

The drawn blocks have their own configurations: `signoff/cap_array.toml`
(ratio of C1 to CF), `signoff/fb_gm.toml` (gm_f), `signoff/ota.toml` (DC
gain of at least 60 dB) and `signoff/trim_div.toml` (the divider's fixed part
and its least code step), each with DRC, LVS and extraction of its layout.
The crossings of the specification's ranges (slow and cold at high supply,
fast and hot at low supply, passives against devices) are in
`doc/crossings.rst`.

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
| scripts | gm/ID tables, synthesis and conversion of the sequencer, the trim, recovery and model benches, the trim yield, the operating-point hints, the drawn blocks' benches, the merging of extracted fingers and the datasheet plots |
| model | the Python model of the channel (doc/model.rst) |
| layout | one gdstk script a drawn block (ota, fb_gm, cap_array, trim_div) and kit.py, which places the kit's PCells and draws vias and pins |
| flow | the stock OpenROAD flow on the sequencer |
| tests | pytest tests, Icarus benches of the sequencer, and their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet, the design review, the crossings, the notes on design failures, the layout plots and the datasheet plots (doc/plots) |
| mk | Makefile parts: layout, crossings, trim yield, plots |
