#!/usr/bin/env python3
"""Stock OpenROAD flow on the blanking sequencer, with slack and violation figures."""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "build" / "blank_seq" / "blank_seq.v"


def metric(metrics, name):
    if name not in metrics:
        raise KeyError(f"metric {name} missing from the flow's reports")
    return float(metrics[name])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("seq_flow: error: FLOW_HOME is not set", file=sys.stderr)
        return 1
    if not NETLIST.is_file():
        print(f"seq_flow: error: {NETLIST} not found (build it with 'make seq')", file=sys.stderr)
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blank_seq" / "flow")
    work.mkdir(parents=True, exist_ok=True)
    cores = min(int(os.environ.get("NUM_CORES", "2")), 2)

    # Run the flow from a clean work folder
    subprocess.run(["rm", "-rf", "logs", "objects", "reports", "results"], cwd=work, check=True)
    print(f"running the flow in {work} on {cores} cores", flush=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/blank_seq/config.mk",
               f"WORK_HOME={work}", f"SEQ_ROOT={ROOT}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"seq_flow: error: the flow failed, see {work / 'flow.log'}", file=sys.stderr)
        return 1

    # Read the figures
    logs = work / "logs" / "ihp-sg13g2" / "blank_seq" / "base"
    try:
        route = json.loads((logs / "5_2_route.json").read_text())
        finish = json.loads((logs / "6_report.json").read_text())
        setup = metric(finish, "finish__timing__setup__ws")
        hold = metric(finish, "finish__timing__hold__ws")
        counts = {
            "detailed routing DRC": metric(route, "detailedroute__route__drc_errors"),
            "antenna nets": metric(route, "detailedroute__antenna__violating__nets"),
            "slew": metric(finish, "finish__timing__drv__max_slew"),
            "capacitance": metric(finish, "finish__timing__drv__max_cap"),
            "fanout": metric(finish, "finish__timing__drv__max_fanout"),
        }
    except (OSError, ValueError, KeyError) as error:
        print(f"seq_flow: error: {error}", file=sys.stderr)
        return 1

    print(", ".join(f"{name} {int(count)}" for name, count in counts.items()))
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {int(sum(counts.values()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
