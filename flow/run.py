"""Run cal_sar through the stock OpenROAD flow on sky130hd and print its figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "cal_sar" / "config.mk"
TOOLS = ["make", "yosys", "openroad", "klayout"]
STAGE = Path("sky130hd") / "cal_sar" / "base"
CORNERS = {"slow": "slow (ss, 1.60 V, 100 C)", "fast": "fast (ff, 1.95 V, -40 C)"}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def make(work, target, log):
    command = ["make", f"--file={os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", target]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print("".join(read(log).splitlines(keepends=True)[-30:]), file=sys.stderr)
        fail(f"make {target} failed, see {log}")


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        fail(f"no {what} count")
    return int(counts[-1])


def section(report, title):
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=====|\Z)", report, re.S | re.M)
    if not match:
        fail(f"6_finish.rpt has no section '{title}'")
    return match.group(1)


def worst_path(report, title):
    paths = re.findall(r"^Startpoint: (\S+) .*?^Endpoint: (\S+) .*?^Path Group: (.+?)\n.*?^Corner: (\S+)\n"
                       r".*?^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", section(report, title), re.S | re.M)
    if not paths:
        fail(f"no path slack under '{title}'")
    return min((float(slack), corner, start, end, group) for start, end, group, corner, slack in paths)


def total_power(report):
    text = section(report, "report_power")
    powers = re.findall(r"^Corner: (\S+)\n.*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.S | re.M)
    if len(powers) != 2:
        fail("6_finish.rpt lacks the power of both corners")
    return max((float(watts) * 1e6, corner) for corner, watts in powers)


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow").resolve()
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"{tool} is missing")
    for variable in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(variable):
            fail(f"{variable} is not set")

    # fresh run folder, so that make rebuilds every stage
    work.mkdir(parents=True, exist_ok=True)
    for folder in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(work / folder, ignore_errors=True)

    # stock flow to the final report, then its KLayout DRC
    # make lvs is left out, since KLayout cannot read a resistor without a value in the
    # platform's CDL and stops there.
    make(work, "finish", work / "finish.log")
    make(work, "drc", work / "drc.log")
    print("note: make lvs is not run, since it fails as installed")

    reports = work / "reports" / STAGE
    results = work / "results" / STAGE
    logs = work / "logs" / STAGE

    # routing and DRC counts
    routing = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    route_log = read(logs / "5_2_route.log")
    if last_count(route_log, r"Number of violations = (\d+)", "detailed routing violation") != routing:
        fail("5_route_drc.rpt disagrees with the router's last count")
    antenna = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna")
    klayout = last_count(read(reports / "6_drc_count.rpt"), r"^(\d+)$", "KLayout DRC")
    read(reports / "6_drc.lyrdb")
    print(f"note: {routing} routing (5_route_drc.rpt), {antenna} antenna (check_antennas after routing), "
          f"{klayout} KLayout DRC (6_drc.lyrdb, final GDS)")
    print(f"violations = {routing + antenna + klayout}")

    # slack as the final report read it, both corners in one session
    final_sdc = read(results / "6_1_fill.sdc")
    for edge, factor in [("early", 0.95), ("late", 1.05)]:
        if not re.search(rf"^set_timing_derate -{edge} {factor:.2f}", final_sdc, re.M):
            fail(f"the final report's SDC lacks the {edge} derate")
    report = read(reports / "6_finish.rpt")
    setup = worst_path(report, "report_checks -path_delay max")
    hold = worst_path(report, "report_checks -path_delay min")
    for name, (slack, corner, start, end, group) in [("setup", setup), ("hold", hold)]:
        print(f"note: worst {name} slack at the {CORNERS[corner]} corner, from {start} to {end}, path group {group}")
        print(f"{name}_slack_ns = {slack:.3f}")

    # power at 1 MHz with OpenSTA's default activity
    power, corner = total_power(report)
    print(f"note: power is the larger total, at the {CORNERS[corner]} corner, with the clock at 1 MHz "
          "and the inputs at OpenSTA's default activity of 0.1 transitions a cycle")
    print(f"power_uw = {power:.3f}")


if __name__ == "__main__":
    main()
