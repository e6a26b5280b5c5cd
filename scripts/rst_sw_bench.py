#!/usr/bin/env python3
"""Release step of the reset switch's VQ."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_bench import environment, read_columns, run, run_deck  # noqa: E402

# the OTA holds X and OUTP at REF while the channel records
REF_VOLTS = 0.35
UNIT_AMPS = 80e-12
EDGE_SECONDS = 0.3e-9
RECORD_SECONDS = 100e-6
STEP_SECONDS = 130e-6
HOLD_SECONDS = 199e-6
STOP_SECONDS = 200e-6

# The 2 ns step limit resolves the sample switch's release, which comes about 200 ns after
# the RECORD edge from the delay line and has no PWL breakpoint of its own. On the extracted
# block it lands within 2 uV of a 0.5 ns run at tt and ff_hot, where 10 ns was 17 uV off.
MAX_STEP = "2n"

DECK = """\
* VQ release step of rst_sw
.include "{header}"
.include "{netlist}"
Xdut x outp rst rst_b iunit vdd 0 rst_sw
Vdd vdd 0 dc {{vdd}}
Vx x 0 dc {ref}
Voutp outp 0 dc {ref}
Xunit iunit iunit vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Iunit iunit 0 dc {unit}
Vrst rst 0 pwl(0 {{vdd}} {record} {{vdd}} {fall} 0)
Vrst_b rst_b 0 pwl(0 0 {record} 0 {fall} {{vdd}})
.control
set num_threads=1
set wr_singlescale
save v(xdut.vq) v(vdd)
tran {max_step} {stop} 0 {max_step}
let offset = v(xdut.vq) - v(vdd)
meas tran offset_step find offset at={step}
meas tran vdd_step find v(vdd) at={step}
meas tran offset_hold find offset at={hold}
meas tran vdd_hold find v(vdd) at={hold}
compose probe values {step} {hold}
let levels = vector(2)
let levels[0] = offset_step
let levels[1] = offset_hold
let supply = vector(2)
let supply[0] = vdd_step
let supply[1] = vdd_hold
settype time probe
setscale probe
wrdata levels.txt levels supply
.endc
.end
"""


def read_levels(path):
    """{time: (VQ less VDD, VDD)} at the two probe times, from the deck's wrdata file."""
    rows = read_columns(path, 3)
    wanted = (STEP_SECONDS, HOLD_SECONDS)
    if len(rows) != len(wanted):
        raise ValueError(f"{path}: {len(rows)} rows, {len(wanted)} probe times expected")
    levels = {}
    for (time, offset, vdd), expected in zip(rows, wanted):
        if not math.isclose(time, expected, rel_tol=1e-6):
            raise ValueError(f"{path}: a row at {time:g} s, not {expected:g} s")
        levels[expected] = (offset, vdd)
    return levels


def figures(levels):
    """(VQ less VDD 30 us after the RECORD edge, and just before the end), both in mV."""
    for time, (offset, vdd) in levels.items():
        if vdd <= 0:
            raise ValueError(f"no supply at {time * 1e6:g} us ({vdd:.4g} V)")
    return 1e3 * levels[STEP_SECONDS][0], 1e3 * levels[HOLD_SECONDS][0]


def simulate(folder, header, netlist):
    """Run the RECORD edge in folder and return the file of VQ and VDD at the probe times."""
    text = DECK.format(header=header, netlist=netlist, ref=REF_VOLTS, unit=UNIT_AMPS, record=RECORD_SECONDS,
                       fall=RECORD_SECONDS + EDGE_SECONDS, max_step=MAX_STEP, stop=STOP_SECONDS, step=STEP_SECONDS,
                       hold=HOLD_SECONDS)
    return run_deck(folder, "rst_sw", text, ["levels.txt"])[0]


def main():
    header, netlist, folder = environment()
    step, hold = figures(read_levels(simulate(folder, header, netlist)))
    print(f"rst_sw: RECORD edge at {RECORD_SECONDS * 1e6:g} us, X and OUTP at {REF_VOLTS} V, "
          f"IUNIT from {UNIT_AMPS * 1e12:g} pA")
    print(f"vq_step_mv = {step:.6g}")
    print(f"vq_hold_mv = {hold:.6g}")


if __name__ == "__main__":
    run("rst_sw", main)
