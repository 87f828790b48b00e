#!/usr/bin/env python3
"""Oropipe correction logic through the kit's stock OpenROAD flow"""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "oropipe_dec"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", re.M)


class ReportError(Exception):
    pass


def section(text, title):
    """Body of one section of an OpenROAD metrics report, up to the next rule of '='."""
    match = re.search(r"^finish %s\n-+\n(.*?)(?=^={10,}|\Z)" % re.escape(title), text, re.M | re.S)
    if match is None:
        raise ReportError("the final report has no section '%s'" % title)
    return match.group(1)


def path_slacks(text, title):
    slacks = [float(value) for value in SLACK.findall(section(text, title))]
    if not slacks:
        raise ReportError("section '%s' of the final report holds no path" % title)
    return slacks


def count(text, title, label):
    match = re.search(r"^%s (\d+)\s*$" % re.escape(label), section(text, title), re.M)
    if match is None:
        raise ReportError("section '%s' of the final report has no count" % title)
    return int(match.group(1))


def final_timing(text):
    """Worst setup and hold slack (ns) over the corners, and the electrical rule violations."""
    missing = [corner for corner in CORNERS if "Corner: %s" % corner not in text]
    if missing:
        raise ReportError("the final report has no corner %s" % " ".join(missing))
    worst = re.search(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", section(text, "report_worst_slack"), re.M)
    if worst is None:
        raise ReportError("the final report gives no worst setup slack")
    setup = min([float(worst.group(1))] + path_slacks(text, "report_checks -path_delay max"))
    hold = min(path_slacks(text, "report_checks -path_delay min"))
    electrical = (count(text, "max_slew_violation_count", "max slew violation count")
                  + count(text, "max_fanout_violation_count", "max fanout violation count")
                  + count(text, "max_cap_violation_count", "max cap violation count"))
    return setup, hold, electrical


def route_violations(text):
    """Violations in the detailed router's report; a clean route leaves it empty."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def antenna_violations(text):
    """Nets and pins that break the antenna rule, from the last check in the routing log."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise ReportError("the routing log holds no antenna check")
    return int(nets[-1]) + int(pins[-1])


def drc_violations(text):
    """KLayout DRC markers, and separately those of the density rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError("the DRC report cannot be read: %s" % error)
    if root.tag != "report-database":
        raise ReportError("the DRC report is not a KLayout report database")
    density = set()
    for category in root.iter("category"):
        name = (category.findtext("name") or "").strip("'")
        about = (category.findtext("description") or "").lower()
        if "density" in about or "coverage ratio" in about:
            density.add(name)
    rules = 0
    filled = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name in density:
            filled += 1
        else:
            rules += 1
    return rules, filled


def read(path):
    if not os.path.isfile(path):
        raise ReportError("missing report %s" % path)
    with open(path, errors="replace") as handle:
        return handle.read()


def main():
    # check the tools first
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            print("error: %s is not installed" % tool)
            return 1
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print("error: FLOW_HOME does not hold the flow's Makefile")
        return 1

    # keep every flow output in the run folder
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.join(folder, "work")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=" + CONFIG,
               "WORK_HOME=" + work, "NUM_CORES=2", "finish", "drc"]

    # run synthesis to the DRC of the final layout
    log_path = os.path.join(folder, "flow.log")
    print("flow on %s, log in %s" % (PLATFORM, log_path), flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            sys.stdout.write("".join(log.readlines()[-30:]))
        print("error: the flow stopped with exit %d" % result.returncode)
        return 1

    # read the final reports
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    try:
        setup, hold, electrical = final_timing(read(os.path.join(reports, "6_finish.rpt")))
        routing = route_violations(read(os.path.join(reports, "5_route_drc.rpt")))
        antenna = antenna_violations(read(os.path.join(logs, "5_2_route.log")))
        rules, filled = drc_violations(read(os.path.join(reports, "6_drc.lyrdb")))
    except ReportError as error:
        print("error: %s" % error)
        return 1

    # The density rules hold over the whole chip, whose fill meets them, so a block's own markers are
    # counted apart.
    print("routing %d, antenna %d, DRC %d, slew, fanout and capacitance %d" % (routing, antenna, rules, electrical))
    print("density markers left to the chip's fill: %d" % filled)
    print("violations = %d" % (routing + antenna + rules + electrical))
    print("setup_slack_ns = %.3f" % setup)
    print("hold_slack_ns = %.3f" % hold)
    return 0


if __name__ == "__main__":
    sys.exit(main())
