#!/usr/bin/env python3
"""Oropipe correction logic benches in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "oropipe_dec.sv")
BENCH = os.path.join(ROOT, "tb", "oropipe_dec_tb.sv")
RESET = os.path.join(ROOT, "tb", "oropipe_dec_reset_tb.sv")
VECTORS = os.path.join(ROOT, "tests", "cases", "dec_vectors.txt")

SUMMARY = re.compile(r"^lines (\d+) vectors (\d+) checked (\d+) failures (\d+)\s*$", re.M)
UNKNOWN = re.compile(r"^unknown (\d+)\s*$", re.M)


class BenchError(Exception):
    pass


def bench_failures(text):
    """Failures from the vector bench's log; every data line must have been a vector and checked."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError("the vector bench printed %d summary lines, not one" % len(found))
    lines, vectors, checked, failures = (int(value) for value in found[0])
    if vectors == 0:
        raise BenchError("the vector bench read no vectors")
    if vectors != lines:
        raise BenchError("the vector bench read %d vectors from %d data lines" % (vectors, lines))
    if checked != vectors:
        raise BenchError("the vector bench checked %d of %d vectors" % (checked, vectors))
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if listed != failures:
        raise BenchError("the vector bench counted %d failures but listed %d" % (failures, listed))
    return failures


def reset_unknowns(text):
    """Output bits that the reset test saw unknown."""
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise BenchError("the reset test printed %d results, not one" % len(found))
    return int(found[0])


def simulate(sources, folder, name, plusargs=()):
    image = os.path.join(folder, name + ".vvp")
    compile_line = [shutil.which("iverilog"), "-g2012", "-o", image] + list(sources)
    result = subprocess.run(compile_line, capture_output=True, text=True)
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("iverilog failed on %s" % name)
    result = subprocess.run([shutil.which("vvp"), "-n", image] + list(plusargs),
                            capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    sys.stdout.write(log)
    if result.returncode != 0:
        raise BenchError("vvp stopped %s with exit %d" % (name, result.returncode))
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vectors", default=VECTORS, help="vector file (d1 d0 backend code)")
    args = parser.parse_args()

    # check the tools first
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print("error: %s is not installed" % tool)
            return 1
    vectors = os.path.abspath(args.vectors)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    status = 0

    # run the vector bench
    print("vector bench on %s in %s" % (vectors, folder), flush=True)
    try:
        failures = bench_failures(simulate([RTL, BENCH], folder, "bench", ["+vectors=" + vectors]))
        print("failures = %d" % failures)
    except BenchError as error:
        print("error: %s" % error)
        status = 1

    # run the reset test
    print("reset test", flush=True)
    try:
        print("unknown_outputs = %d" % reset_unknowns(simulate([RTL, RESET], folder, "reset")))
    except BenchError as error:
        print("error: %s" % error)
        status = 1

    return status


if __name__ == "__main__":
    sys.exit(main())
