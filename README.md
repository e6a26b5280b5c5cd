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
 PAD --[esd_in]-- IN --S_ser--+-- TOP ==C1== X --(-)[ota]-- OUTP --[buffer]--[mux_tg]-- OUT (bus, 3 pF)
                              dummies      |  ==CF==   |
                                           +--S_rst----+
                                           +--[fb_gm]--+   tail from [trim_div] <- TRIM[4:0]
 REF = 0.35 V, a mirrored current into rppd to VSS --> ota (+), electrode tissue node
 IBIAS --> [bias] --> ota, buffer, trim_div unit current (x100 while FAST), REF
 CLK, STIM, RST_N --> [blank_seq] --> SER, SER_B, RST, RST_B, FAST          SEL --> mux_tg
```

C1 is 50 units and CF one unit of 400 fF of cap_cmim, so the gain is C1/CF. The
OTA is a cascoded current-mirror OTA with an sg13_hv_pmos input pair in weak
inversion, because thin-oxide gates on X tunnel tens of picoamps at 70 C. The
high-pass corner is gm_f/(2 pi CF), with gm_f about 250 pS at code 10.

## Results

All figures come from `signoff run signoff/shoal_front.toml` on the schematic,
with junction areas and estimated wire loads (no layout is drawn yet). The
worst value over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot
(1.32 V, 70 C) is given, with mismatch rows over fixed-seed samples at tt. The
whole-channel rows (function, startup, recovery, power) run every analog block
at transistor level with the synthesised sequencer netlist in Icarus.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain at 1 kHz, preamplifier | 32.5 to 34.3 dB | 34.03 dB | ss_cold | met |
| input-referred noise, 100 Hz to 5 kHz | at most 6 uVrms | 6.35 uVrms | ff_hot | missed (5.99 at tt) |
| supply rejection, 100 Hz to 5 kHz | at least 40 dB | 40.07 dB | ff_hot | met |
| supply rejection, 10 samples | at least 40 dB | 40.71 dB | tt | met |
| phase margin, recording | at least 60 deg | 85.0 deg | ss_cold | met |
| phase margin, reset | at least 45 deg | 51.3 deg | ss_cold | met |
| high-pass corner after trim | 75 to 125 Hz | 99.2 Hz (tt), 93.8 Hz (ff_hot) | tt, ff_hot | ss_cold and 8 of 20 samples give no value |
| trim code in range | 1 to 30 | 12 (tt), 7 (ff_hot) | tt, ff_hot | as above |
| model agreement | at most 10 % | | | model not built |
| function, tissue to bus at 1 kHz | 31.0 to 34.3 dB | 33.27 to 33.83 dB | all | met |
| start-up settling | at most 1 ms | 0.011 ms | ss_cold | met |
| recovery 1 ms after blanking | at most 100 uV | 90.3 uV | ff_hot | met |
| recovery, 10 samples | at most 100 uV | 52.7 uV | tt | met |
| output excursion after the pulse | at most 200 mV | 11.3 mV | ff_hot | met |
| pad leakage at 70 C, with the kit pad cell | at most 200 pA | 1801 pA | ff_hot | missed (pad cell) |
| power at typical | at most 22 uW | 18.3 uW | tt | met |
| sequencer bench, failures | 0 | 0 | Icarus | met |
| sequencer reset, unknown outputs | 0 | 0 | Icarus | met |
| sequencer setup / hold slack | at least 0 ns | 9997.9 / 0.098 ns | flow | met |
| sequencer routing violations | 0 | 0 | flow | met |

Every row that is not met, and every part of the specification that is not
built yet, stands in `signoff/pending` with its figure and reason.
`doc/datasheet.rst` gives every corner, `doc/design_review.rst` lists the faults found in the plan and in simulation,
and `doc/notes/` holds a short note on each design failure.

## Set-up

The project needs the tools of this machine: ngspice 45 with XSPICE and its
Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD-flow-scripts in
`$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with
NumPy, and `signoff`, the sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is in the pending list.

Two commands set up and run everything:

```
make tt     # builds from source and runs the whole channel at typical
make test   # builds from source and runs the tests
```

`make signoff` runs every check of `signoff/shoal_front.toml`, which CI
(`.ci/run`) also does.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per leaf block, and the composites preamp, afe and shoal_front |
| rtl | the sequencer in SystemVerilog |
| benches | ngspice decks of the sign-off rows, and the d_cosim wrapper of the sequencer |
| scripts | gm/ID tables, synthesis and conversion of the sequencer, the trim search and the corner extractor |
| flow | the stock OpenROAD flow on the sequencer |
| tests | pytest tests, Icarus benches of the sequencer, and their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review and the notes on design failures |
