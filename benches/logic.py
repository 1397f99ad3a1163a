"""Self-checking bench and reset test of the trim logic, run in Icarus.

The bench runs at the product default of four search pairs and at the one
pair of the transistor benches. Every line that the simulations print must
be read, and any compiler message fails the run.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

BUILD = Path("build/logic")
RTL = Path("rtl/bonsam_trim.sv")
BENCH = Path("tb/bonsam_trim_tb.sv")
RESET = Path("tb/bonsam_trim_reset_tb.sv")
REPEATS = {4: "four_pairs", 1: "one_pair"}
GROUPS = ("start", "codes", "carries", "offsets", "saturation", "ranges", "range_change", "reset")
INPUT_SETS = ("held", "loose")

NUMBER = r"-?\d+(?:\.\d+)?"
BENCH_LINES = {
    "fail": re.compile(r"fail group=(\w+) case=(\d+) check=(\w+) expected=(\S+) got=(\S+)"),
    "group": re.compile(r"group name=(\w+) cases=(\d+) failures=(\d+)"),
    "case": re.compile(rf"case group=(\w+) index=(\d+) fast=([01]) zero=({NUMBER}) offset=({NUMBER})"
                       rf" dnl=({NUMBER}) code=(\d+) sat=([01])"),
    "figure": re.compile(rf"(cases|worst_residual_lsb|failures) = ({NUMBER})"),
}
RESET_LINES = {
    "inputs": re.compile(r"inputs name=(\w+) unknowns=(\d+) samples=(\d+)"),
    "figure": re.compile(r"(reset_unknowns) = (\d+)"),
}


def classify(line, patterns):
    for kind, pattern in patterns.items():
        match = pattern.fullmatch(line)
        if match:
            return kind, match.groups()
    raise ValueError(f"unparsed line: {line!r}")


def once(figures, name, value):
    if name in figures:
        raise ValueError(f"{name} printed twice")
    figures[name] = value


def parse_bench(text):
    """Figures, groups, failed checks and listed cases of one bench log."""
    figures = {}
    groups = {}
    fails = []
    cases = []
    for line in text.splitlines():
        kind, fields = classify(line, BENCH_LINES)
        if kind == "fail":
            fails.append(line)
        elif kind == "group":
            once(groups, fields[0], (int(fields[1]), int(fields[2])))
        elif kind == "case":
            group, index, fast, zero, offset, dnl, code, sat = fields
            cases.append({"group": group, "index": int(index), "fast": int(fast), "zero": float(zero),
                          "offset": float(offset), "dnl": float(dnl), "code": int(code), "sat": int(sat)})
        else:
            once(figures, fields[0], float(fields[1]))

    for name in ("cases", "worst_residual_lsb", "failures"):
        if name not in figures:
            raise ValueError(f"{name} missing")
    if sorted(groups) != sorted(GROUPS):
        raise ValueError(f"groups {sorted(groups)} differ from {sorted(GROUPS)}")
    if sum(count for count, _ in groups.values()) != figures["cases"]:
        raise ValueError("group cases do not add up to the cases printed")
    if sum(failed for _, failed in groups.values()) != figures["failures"]:
        raise ValueError("group failures do not add up to the failures printed")
    if figures["cases"] <= 0:
        raise ValueError("no case ran")
    return figures, groups, fails, cases


def parse_reset(text):
    """Unknown output bits of the reset test, in all and for each input set."""
    figures = {}
    sets = {}
    for line in text.splitlines():
        kind, fields = classify(line, RESET_LINES)
        if kind == "inputs":
            once(sets, fields[0], (int(fields[1]), int(fields[2])))
        else:
            once(figures, fields[0], int(fields[1]))
    if "reset_unknowns" not in figures:
        raise ValueError("reset_unknowns missing")
    if sorted(sets) != sorted(INPUT_SETS):
        raise ValueError(f"input sets {sorted(sets)} differ from {sorted(INPUT_SETS)}")
    if any(samples <= 0 for _, samples in sets.values()):
        raise ValueError("an input set was never sampled")
    if sum(unknowns for unknowns, _ in sets.values()) != figures["reset_unknowns"]:
        raise ValueError("input set unknowns do not add up to reset_unknowns")
    return figures["reset_unknowns"], sets


def compile_bench(top, source, image, parameters=None, rtl=RTL):
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    command += [str(source), str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stdout or result.stderr:
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")


def simulate(image, log, arguments=()):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                            timeout=600)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr:
        raise RuntimeError(f"vvp {image} failed with code {result.returncode}:\n{result.stderr}")
    return result.stdout


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")


def run_bench(repeats, build=BUILD, arguments=(), rtl=RTL):
    image = Path(build) / f"trim_{repeats}.vvp"
    compile_bench("bonsam_trim_tb", BENCH, image, {"REPEATS": repeats}, rtl)
    return parse_bench(simulate(image, Path(build) / f"trim_{repeats}.log", arguments))


def run_reset(build=BUILD, rtl=RTL):
    image = Path(build) / "reset.vvp"
    compile_bench("bonsam_trim_reset_tb", RESET, image, rtl=rtl)
    return parse_reset(simulate(image, Path(build) / "reset.log"))


def main():
    try:
        check_tools()
        BUILD.mkdir(parents=True, exist_ok=True)
        results = {repeats: run_bench(repeats) for repeats in REPEATS}
        unknowns, _ = run_reset()
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")

    for repeats, (figures, groups, fails, _) in results.items():
        for line in fails:
            print(f"repeats {repeats}: {line}", file=sys.stderr)
        for name, (count, failed) in groups.items():
            if failed:
                print(f"repeats {repeats}: group {name} failed {failed} checks in {count} cases",
                      file=sys.stderr)

    print(f"failures = {sum(int(figures['failures']) for figures, *_ in results.values())}")
    for repeats, suffix in REPEATS.items():
        print(f"failures_{suffix} = {int(results[repeats][0]['failures'])}")
    print(f"cases = {sum(int(figures['cases']) for figures, *_ in results.values())}")
    print(f"worst_residual_lsb = {max(figures['worst_residual_lsb'] for figures, *_ in results.values()):.3f}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
