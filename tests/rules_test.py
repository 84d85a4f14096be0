# Rule script tests

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "rules.py")
GENERATOR = os.path.join(ROOT, "tests", "cases", "make_rule_cases.py")
TIME_LIMIT = 120


def run(arguments):
    try:
        result = subprocess.run([sys.executable] + arguments, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        return None, "", f"timed out after {TIME_LIMIT} s"
    return result.returncode, result.stdout, result.stderr


# Judge one case and return the reasons it missed
def judge(case):
    arguments = [SCRIPT, case["file"]] + ([case["top"]] if "top" in case else [])
    code, output, errors = run(arguments)
    if code is None:
        return [errors]

    if case["fails"]:
        reasons = []
        if code == 0:
            reasons.append("exit 0")
        if not errors.strip():
            reasons.append("no message on stderr")
        if output.strip():
            reasons.append(f"printed {output.strip()!r}")
        return reasons

    if code != 0:
        return [f"exit {code}: {errors.strip()}"]
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
        if not match:
            return [f"unparsed line {line!r}"]
        figures[match.group(1)] = float(match.group(2))
    reasons = []
    for name, value in case["expect"].items():
        if name not in figures:
            reasons.append(f"no {name}")
        elif abs(figures[name] - value) > case["tolerance"]:
            reasons.append(f"{name} = {figures[name]:g}, expected {value:g}")
    for name in case["absent"]:
        if name in figures:
            reasons.append(f"{name} printed")
    return reasons


def main():
    scratch = tempfile.mkdtemp(prefix="drytrip-rules-")
    print(f"Writing rule cases into {scratch}", flush=True)
    code, output, errors = run([GENERATOR, scratch])
    if code != 0:
        print("miss: make_rule_cases")
        print(f"  {errors.strip()}")
        print("0 passed, 1 failed")
        return 1
    with open(os.path.join(scratch, "cases.json")) as manifest:
        cases = json.load(manifest)

    passed = 0
    failed = 0
    for case in cases:
        reasons = judge(case)
        if reasons:
            failed += 1
            print(f"miss: {case['name']}", flush=True)
            for reason in reasons:
                print(f"  {reason}", flush=True)
        else:
            passed += 1
            print(f"ok: {case['name']}", flush=True)

    # Keep the cases for a look when a test missed
    if failed:
        print(f"Cases kept in {scratch}")
    else:
        shutil.rmtree(scratch)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
