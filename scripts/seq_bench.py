#!/usr/bin/env python3
"""Sequencer logic bench in Icarus: RTL and netlist against the model, and the reset test."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "blank_seq" / "blank_seq.v"
MODEL = ROOT / "tests" / "seq" / "blank_seq_model.sv"
BENCH = ROOT / "tests" / "seq" / "tb_blank_seq.sv"
RESET_BENCH = ROOT / "tests" / "seq" / "tb_blank_seq_reset.sv"


class BenchError(Exception):
    pass


def kit_models(work):
    """Run-time copy of the kit's cell models that Icarus can compile."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells, primitives = kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise BenchError(f"kit model {path} not found")

    # Drop the ifnone path delays
    # Icarus rejects ifnone on edge-sensitive paths. They only carry zero
    # delays, so the cell functions are unchanged.
    text = cells.read_text()
    trimmed = re.sub(r"\bifnone\s*\([^;]*;", "", text)
    if "ifnone" in trimmed or trimmed == text:
        raise BenchError("unexpected ifnone statements in the kit's cell models")
    copy = work / "sg13g2_stdcell.v"
    copy.write_text(trimmed)
    return [primitives, copy]


def run_icarus(name, top, sources, work, figure):
    """Compile and run one bench, and return the figure on its last line."""
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(s) for s in sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compile_run.stdout}{compile_run.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if not re.fullmatch(r"\w+ = \d+", line.strip()):
            print(f"  {name}: {line}", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}\n{result.stderr}")
    lines = result.stdout.strip().splitlines()
    match = re.fullmatch(rf"{figure} = (\d+)", lines[-1].strip()) if lines else None
    if not match:
        raise BenchError(f"{name}: last line is not '{figure} = N'")
    return int(match.group(1))


def main():
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")
        for path in (NETLIST, MODEL, BENCH, RESET_BENCH):
            if not path.is_file():
                raise BenchError(f"{path} not found (build the netlist with 'make seq')")
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blank_seq" / "bench")
        work.mkdir(parents=True, exist_ok=True)
        rtl = [ROOT / "rtl" / "blank_seq.sv"]
        gates = [NETLIST] + kit_models(work)

        print("running the RTL against the model", flush=True)
        rtl_failures = run_icarus("rtl", "tb_blank_seq", rtl + [MODEL, BENCH], work, "failures")
        print("running the synthesised netlist against the model", flush=True)
        gate_failures = run_icarus("netlist", "tb_blank_seq", gates + [MODEL, BENCH], work, "failures")
        print("running the reset test on the synthesised netlist", flush=True)
        unknown = run_icarus("reset", "tb_blank_seq_reset", gates + [RESET_BENCH], work, "unknown_outputs")
    except (BenchError, OSError) as error:
        print(f"seq_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"RTL failures {rtl_failures}, netlist failures {gate_failures}")
    print(f"failures = {rtl_failures + gate_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
