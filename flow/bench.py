import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
DESIGN = Path("sky130hd") / "sar_ctrl" / "base"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

# library corner of the flow: the locked corner whose ctrl_delay holds there, and its extraction rules
CORNERS = {"slow": ("ss", "max"), "fast": ("ff", "min")}
# each timing session's figures, and how the worst over both libraries is taken
SESSION_FIGURES = {
    "setup_slack_ns": min,
    "hold_slack_ns": min,
    "recovery_slack_ns": min,
    "removal_slack_ns": min,
    "gate_latency_early_ns": None,
    "gate_latency_floor_ns": None,
    "gate_latency_late_ns": None,
    "gate_latency_ceiling_ns": None,
    "dec_after_act_ns": max,
}


def fail(message):
    sys.exit(f"flow bench: {message}")


def existing(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path


def route_violations():
    """Violations in the detailed router's last report, which must agree with its log."""
    report = existing(FLOW / "reports" / DESIGN / "5_route_drc.rpt").read_text()
    listed = len(re.findall(r"(?m)^violation type:", report))
    log = existing(FLOW / "logs" / DESIGN / "5_2_route.log").read_text()
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        fail("the router's log gives no violation count")
    if int(counts[-1]) != listed:
        fail(f"the router's report lists {listed} violations and its log counts {counts[-1]}")
    return listed


def liberty(corner):
    """The flow's own library for the corner, from flow/config.mk."""
    config = existing(ROOT / "flow" / "config.mk").read_text()
    match = re.search(rf"(?m)^export {corner.upper()}_LIB_FILES = \$\(KIT_LIBERTY\)/(\S+)$", config)
    if not match:
        fail(f"flow/config.mk names no {corner} library")
    return existing(KIT / "libs.ref" / "sky130_fd_sc_hd" / "lib" / match[1])


def slacks(corner, rules, ctrl_delay_ns, work):
    environment = dict(os.environ,
                       CTRL_CORNER=corner,
                       CTRL_DELAY=f"{ctrl_delay_ns:.4f}",
                       CTRL_LIBERTY=str(liberty(corner)),
                       CTRL_ODB=str(existing(FLOW / "results" / DESIGN / "6_final.odb")),
                       CTRL_RC_RULES=str(existing(KIT / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rules}.calibre")),
                       CTRL_SPEF=str(work / f"{corner}.spef"),
                       CTRL_SDC=str(ROOT / "flow" / "sar_ctrl.sdc"))
    log = work / f"timing_{corner}.log"
    with log.open("w") as output:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "timing.tcl")],
                                cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=600).returncode
    text = log.read_text()
    if status != 0 or re.search(r"(?m)^Error", text):
        fail(f"the {corner} timing session failed, see {log}")
    figures = {}
    for name in SESSION_FIGURES:
        found = re.findall(rf"(?m)^{name} = (-?\d+\.\d+)$", text)
        if len(found) != 1:
            fail(f"the {corner} timing session printed no single {name}, see {log}")
        figures[name] = float(found[0])
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", FLOW / "bench"))
    work.mkdir(parents=True, exist_ok=True)
    locked = tomllib.loads(existing(ROOT / "signoff" / "firma.limits.toml").read_text())
    ctrl_delay = {c["name"]: c["params"]["ctrl_delay"] * 1e9 for c in locked["corner"]}

    print(f"route_violations = {route_violations()}")
    worst = {}
    for corner, (locked_corner, rules) in CORNERS.items():
        for name, value in slacks(corner, rules, ctrl_delay[locked_corner], work).items():
            print(f"{corner}_{name} = {value:.4f}")
            pick = SESSION_FIGURES[name]
            if pick:
                worst[name] = pick(worst.get(name, value), value)
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
