#!/usr/bin/env python3
"""Icarus image of the synthesised sequencer for d_cosim."""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from seq_bench import BenchError, kit_models  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main():
    build = ROOT / "build" / "blank_seq"
    netlist = build / "blank_seq.v"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing; run make seq first")
    work = build / "cosim"
    work.mkdir(parents=True, exist_ok=True)
    image = build / "blank_seq_cosim.vvp"
    sources = [ROOT / "benches" / "cosim" / "blank_seq_cosim.v", netlist] + kit_models(work)
    print(f"seq_cosim: compiling {image}", flush=True)
    run = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "blank_seq_cosim"]
                         + [str(source) for source in sources], capture_output=True, text=True)
    if run.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed\n{run.stdout}{run.stderr}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"seq_cosim: {error}")
