#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow: slack, violations and VCP supply current."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "veldo_ctrl"
CORNERS = ("slow", "fast")
THREADS = 2

# power corner: the typical Liberty at 1.8 V, above the 1.6 V of VCP, which overstates the current
POWER_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_LIB_VOLTS = 1.8

# activity runs: the loop settles on a static load, then one window is recorded for each mode
SETTLE_US = 40
WINDOW_US = 40
MODES = {"slow": 0, "fast": 1}
DECISIONS_PER_US = {"slow": 1, "fast": 4}


class FlowError(Exception):
    pass


# report parsers

SLACK_HEADER = re.compile(r"^corner (\w+) (max|min)$")
SLACK_GROUP = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
SLACK_TABLE_HEAD = re.compile(r"^(Group\s+Slack|-+)$")


def parse_corner_slack(text):
    """Worst setup (max) and hold (min) slack of each corner over its path groups, in ns."""
    groups = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        if not line or SLACK_TABLE_HEAD.match(line):
            continue
        header = SLACK_HEADER.match(line)
        if header:
            key = (header.group(1), header.group(2))
            if key in groups:
                raise FlowError(f"slack given twice for {key}")
            groups[key] = []
            continue
        row = SLACK_GROUP.match(line)
        if not row or key is None:
            raise FlowError(f"unparsed slack line: {line!r}")
        groups[key].append(float(row.group(2)))
    slack = {}
    for corner in CORNERS:
        for path_delay in ("max", "min"):
            values = groups.get((corner, path_delay))
            if not values:
                raise FlowError(f"no {path_delay} slack for corner {corner}")
            slack[(corner, path_delay)] = min(values)
    return slack


def worst_slack(slack):
    """Worst setup and worst hold over the corners."""
    setup = min(slack[(corner, "max")] for corner in CORNERS)
    hold = min(slack[(corner, "min")] for corner in CORNERS)
    return setup, hold


DRC_LINES = (
    re.compile(r"^violation type: .+$"),
    re.compile(r"^srcs: .*$"),
    re.compile(r"^congestion information: .*$"),
    re.compile(r"^comment: .*$"),
    re.compile(r"^bbox = \( -?[\d.]+, -?[\d.]+ \) - \( -?[\d.]+, -?[\d.]+ \) on Layer \S+$"),
)


def parse_drc(text):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise FlowError(f"unparsed DRC line: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def parse_antenna(log_text):
    """Antenna violations of the last check in the routing log."""
    found = ANTENNA_LINE.findall(log_text)
    if not found:
        raise FlowError("no antenna check in the routing log")
    return int(found[-1])


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%$")


def parse_power(text):
    """Total power in W from an OpenSTA power report."""
    totals = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if not match:
                raise FlowError(f"unparsed power line: {line!r}")
            totals.append(float(match.group(4)))
    if len(totals) != 1:
        raise FlowError(f"expected one power total, found {len(totals)}")
    if totals[0] <= 0:
        raise FlowError(f"power total {totals[0]} W is not positive")
    return totals[0]


ACTIVITY_LINE = re.compile(
    r"^activity_tb: fast (\d), (\d+) decisions in (\d+) us, count (\d+) to (\d+)$")
ANNOTATION_LINE = re.compile(r"^unannotated\s+(\d+)$")
UNANNOTATED_HEAD = "Unannotated pins:"
# The router's antenna diodes have a single pin with no function, which takes no VCD activity.
DIODE_PIN = re.compile(r"^\S+/DIODE$")


def current_ua(watts):
    """Supply current drawn at the power library's voltage."""
    return watts / POWER_LIB_VOLTS * 1e6


def check_activity(text, mode):
    """The recorded window holds the mode's decisions, with the loop settled on the load."""
    lines = [ACTIVITY_LINE.match(line.strip()) for line in text.splitlines()]
    lines = [match for match in lines if match]
    if len(lines) != 1:
        raise FlowError(f"{mode} mode: no activity summary from the testbench")
    fast, decisions, window_us, low, high = (int(value) for value in lines[0].groups())
    if fast != MODES[mode] or window_us != WINDOW_US:
        raise FlowError(f"{mode} mode: testbench ran fast={fast} over {window_us} us")
    expected = DECISIONS_PER_US[mode] * WINDOW_US
    if abs(decisions - expected) > 1:
        raise FlowError(f"{mode} mode: {decisions} decisions in the window, expected {expected}")
    if high - low > 1:
        raise FlowError(f"{mode} mode: count moved from {low} to {high}, not settled")
    return decisions


def check_annotation(text):
    """Every pin of the netlist took its activity from the VCD, the antenna diodes' pins aside."""
    lines = [line.strip() for line in text.splitlines()]
    found = [ANNOTATION_LINE.match(line) for line in lines]
    found = [int(match.group(1)) for match in found if match]
    if len(found) != 1:
        raise FlowError("no activity annotation report")
    pins = []
    if UNANNOTATED_HEAD in lines:
        for line in lines[lines.index(UNANNOTATED_HEAD) + 1:]:
            if not line:
                continue
            if line.startswith("Group"):
                break
            pins.append(line)
    if len(pins) != found[0]:
        raise FlowError(f"{found[0]} pins without VCD activity, {len(pins)} listed")
    others = [pin for pin in pins if not DIODE_PIN.match(pin)]
    if others:
        raise FlowError(f"pins left without VCD activity: {others}")


# flow steps

def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} not found")
    return path


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run(command, log, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}")
    return Path(log).read_text(errors="replace")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        work = Path(signoff_dir) / "flow"
    else:
        work = ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


def run_flow(work):
    flow_home = environment("FLOW_HOME")
    environment("PDK_ROOT")
    command = [
        tool("make"), "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}",
        f"NUM_CORES={THREADS}",
        f"OPENROAD_EXE={tool('openroad')}",
        f"OPENSTA_EXE={tool('sta')}",
        f"YOSYS_EXE={tool('yosys')}",
        f"KLAYOUT_CMD={tool('klayout')}",
        "finish",
    ]
    run(command, work / "flow.log", work)


def stage_dirs(work):
    tail = Path("sky130hd") / DESIGN / "base"
    return work / "results" / tail, work / "reports" / tail, work / "logs" / tail


def power_script(results, vcd, report):
    lib = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / POWER_LIB
    return "\n".join([
        f"read_liberty {lib}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {results / '6_final.sdc'}",
        f"read_spef {results / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        f"read_vcd -scope activity_tb/dut {vcd}",
        f"report_activity_annotation -report_unannotated > {report}",
        f"report_power >> {report}",
        "",
    ])


def supply_currents(work):
    results, reports, _ = stage_dirs(work)
    verilog = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    power_dir = work / "power"
    power_dir.mkdir()

    # Gate-level model of the routed netlist. The kit's functional models have no delays, so
    # glitches in the count logic are not counted in the activity.
    testbench = power_dir / "activity_tb"
    run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-o", str(testbench), "-s", "activity_tb",
         str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v"),
         str(results / "6_final.v"), str(FLOW_DIR / "activity_tb.sv")],
        power_dir / "compile.log", power_dir)

    currents = {}
    for mode, fast in MODES.items():
        vcd = power_dir / f"{mode}.vcd"
        text = run([tool("vvp"), "-n", str(testbench), f"+fast={fast}", f"+settle_us={SETTLE_US}",
                    f"+window_us={WINDOW_US}", f"+vcd={vcd}"],
                   power_dir / f"{mode}_sim.log", power_dir)
        check_activity(text, mode)

        report = reports / f"6_power_{mode}.rpt"
        script = power_dir / f"{mode}.tcl"
        script.write_text(power_script(results, vcd, report))
        run([tool("openroad"), "-exit", "-no_init", "-threads", str(THREADS), str(script)],
            power_dir / f"{mode}_power.log", power_dir)
        text = read_report(report)
        check_annotation(text)
        currents[mode] = current_ua(parse_power(text))
        vcd.unlink()
    return currents


def main():
    try:
        work = work_folder()
        run_flow(work)
        results, reports, logs = stage_dirs(work)
        slack = parse_corner_slack(read_report(reports / "6_corner_slack.rpt"))
        setup, hold = worst_slack(slack)
        violations = parse_drc(read_report(reports / "5_route_drc.rpt"))
        violations += parse_antenna(read_report(logs / "5_2_route.log"))
        currents = supply_currents(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[(corner, 'max')]:.3f}")
        print(f"hold_slack_{corner}_ns = {slack[(corner, 'min')]:.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    print(f"vcp_current_slow_ua = {currents['slow']:.3f}")
    print(f"vcp_current_fast_ua = {currents['fast']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
