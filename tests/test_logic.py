# Known answers for the correction logic's bench and flow readers
import importlib.util
import os
import subprocess
import sys
import textwrap

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("logic_bench", "tb/run.py")
flow = load("logic_flow", "flow/run.py")


# vector bench summary
def test_bench_failures_counted():
    text = "FAIL vector 3 (line 5): d1 d0 10, backend 1, code 2, expected 129\nlines 4 vectors 4 checked 4 failures 1\n"
    assert bench.bench_failures(text) == 1


def test_bench_clean_run():
    assert bench.bench_failures("lines 300 vectors 300 checked 300 failures 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "lines 0 vectors 0 checked 0 failures 0\n",
    "lines 300 vectors 299 checked 299 failures 0\n",
    "lines 300 vectors 300 checked 150 failures 0\n",
    "lines 3 vectors 3 checked 3 failures 2\nFAIL vector 1\n",
    "lines 3 vectors 3 checked 3 failures 0\nlines 3 vectors 3 checked 3 failures 0\n",
    "lines 3 vectors three checked 3 failures 0\n",
])
def test_bench_bad_summary_fails(text):
    with pytest.raises(bench.BenchError):
        bench.bench_failures(text)


def test_reset_unknowns():
    assert bench.reset_unknowns("unknown code bits 00000011 after reset\nunknown 2\n") == 2
    assert bench.reset_unknowns("unknown 0\n") == 0
    for text in ("", "unknown 1\nunknown 0\n", "unknown x\n"):
        with pytest.raises(bench.BenchError):
            bench.reset_unknowns(text)


# the whole bench in Icarus
def run_bench(tmp_path, lines):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(line + "\n" for line in lines))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run.py"), "--vectors", str(vectors)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


KNOWN = ["# d1 d0 backend code", "0 0 0 0", "0 1 5 69", "1 0 127 255", "1 1 0 192", "1 1 127 255",
         "0 1 64 128", "1 0 0 128", "0 0 127 127"]


def test_icarus_known_codes(tmp_path):
    result = run_bench(tmp_path, KNOWN)
    assert result.returncode == 0, result.stdout
    assert "failures = 0" in result.stdout
    assert "unknown_outputs = 0" in result.stdout


def test_icarus_wrong_code_is_a_failure(tmp_path):
    # expect d1 d0 read the wrong way round on one line
    result = run_bench(tmp_path, KNOWN[:2] + ["0 1 5 133"] + KNOWN[3:])
    assert result.returncode == 0, result.stdout
    assert "failures = 1" in result.stdout


@pytest.mark.parametrize("lines", [[], ["# only a title"], KNOWN + ["1 0 5"], KNOWN + ["2 0 5 133"]])
def test_icarus_unreadable_vectors_fail(tmp_path, lines):
    result = run_bench(tmp_path, lines)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_icarus_missing_vectors_fail(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run.py"), "--vectors", str(tmp_path / "none.txt")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0


# final report of the flow
def report(setup_paths, hold_paths, worst="9.21", corners=("slow", "fast"), slew=0):
    def paths(slacks):
        return "".join("Startpoint: a\nCorner: %s\n  %s   slack (%s)\n\n" % (
            corners[index % len(corners)], value, "VIOLATED" if value.startswith("-") else "MET")
            for index, value in enumerate(slacks))
    return textwrap.dedent("""
        ==========================================================================
        finish report_worst_slack
        --------------------------------------------------------------------------
        worst slack max {worst}

        ==========================================================================
        finish report_checks -path_delay min
        --------------------------------------------------------------------------
        {hold}
        ==========================================================================
        finish report_checks -path_delay max
        --------------------------------------------------------------------------
        {setup}
        ==========================================================================
        finish max_slew_violation_count
        --------------------------------------------------------------------------
        max slew violation count {slew}

        ==========================================================================
        finish max_fanout_violation_count
        --------------------------------------------------------------------------
        max fanout violation count 0

        ==========================================================================
        finish max_cap_violation_count
        --------------------------------------------------------------------------
        max cap violation count 2

        ==========================================================================
        finish report_power
        --------------------------------------------------------------------------
        """).format(worst=worst, hold=paths(hold_paths), setup=paths(setup_paths), slew=slew) + \
        "".join("Corner: %s\n" % corner for corner in corners)


def test_final_timing_known_answer():
    setup, hold, electrical = flow.final_timing(report(["9.21", "12.89"], ["0.32", "0.10"]))
    assert (setup, hold, electrical) == (9.21, 0.10, 2)


def test_final_timing_worst_in_either_order():
    assert flow.final_timing(report(["12.89", "9.21"], ["0.10", "0.32"]))[:2] == (9.21, 0.10)
    assert flow.final_timing(report(["9.21"], ["0.32"], worst="8.5"))[0] == 8.5


def test_final_timing_keeps_the_sign():
    setup, hold, _ = flow.final_timing(report(["-0.40", "2.0"], ["0.20", "-0.05"], worst="-0.40"))
    assert (setup, hold) == (-0.40, -0.05)


def test_final_timing_counts_electrical_rules():
    assert flow.final_timing(report(["1.0"], ["1.0"], slew=3))[2] == 5


@pytest.mark.parametrize("text", [
    "",
    report(["1.0"], ["1.0"], corners=("slow",)),
    report(["1.0"], []),
    report(["1.0"], ["1.0"]).replace("max slew violation count 0", "max slew violations"),
    report(["1.0"], ["1.0"]).replace("finish report_worst_slack", "finish worst"),
])
def test_final_timing_unread_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.final_timing(text)


def test_route_violations():
    text = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n" \
           "violation type: Metal2.a\n\tsrcs: net3\n"
    assert flow.route_violations(text) == 2
    assert flow.route_violations("") == 0


def test_antenna_violations_last_check():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n" \
           "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n"
    assert flow.antenna_violations(text) == 3
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>'M1.b'</name><description>Min. Metal1 space = 0.18</description></category>
  <category><name>'M1.j/k'</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>'M1Fil.h/k'</name><description>Metal1 coverage ratio for any 800 x 800 area</description></category>
 </categories>
 <items>
  <item><category>'M1.b'</category></item>
  <item><category>'M1.b'</category></item>
  <item><category>'M1.j/k'</category></item>
  <item><category>'M1Fil.h/k'</category></item>
  <item><category>'M1.j/k'</category></item>
 </items>
</report-database>
"""


def test_drc_violations_apart_from_density():
    assert flow.drc_violations(DRC) == (2, 3)


@pytest.mark.parametrize("text", ["", "<report-database><items>", "<other/>"])
def test_drc_unread_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(text)
