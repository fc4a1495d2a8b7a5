import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
SEARCH_BENCH = "lilcap_trim_tb"
RESET_BENCH = "lilcap_trim_reset_tb"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
ROW = re.compile(r"^-?\d+ [0-9a-f]{3} [0-9a-f]{128}$", re.I)
SHOWN_MISSES = 100
TIME_LIMIT = 300


class BenchError(Exception):
    pass


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"{match[1]} printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise BenchError(f"garbled line: {line.strip()}")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the summary")
    return found


def misses(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def table_cases(path):
    lines = Path(path).read_text().splitlines()
    header = re.fullmatch(r"cases (\d+)", lines[0].strip()) if lines else None
    if not header:
        raise BenchError(f"{path}: no 'cases N' line")
    rows = lines[1:]
    if len(rows) != int(header[1]):
        raise BenchError(f"{path}: {len(rows)} rows under 'cases {header[1]}'")
    for number, row in enumerate(rows, 2):
        if not ROW.match(row.strip()):
            raise BenchError(f"{path}, line {number}: not REST_CENTI_FF EXPECTED_CODE DECISIONS")
    return len(rows)


def run(command, log, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TIME_LIMIT} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{' '.join(command[:3])} exited with {done.returncode}; see {log}")
    return done.stdout


def simulate(name, folder, arguments=()):
    bench = BENCHES / f"{name}.sv"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no rtl/*.sv")
    if not bench.is_file():
        raise BenchError(f"no {bench}")
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(program), "-s", name, *map(str, sources), str(bench)],
        folder / f"{name}.compile.log", folder)
    return run(["vvp", "-n", str(program), *arguments], folder / f"{name}.log", folder)


def main(arguments):
    if arguments:
        print("usage: python3 -m scripts.logic_bench", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        table = folder / "table.txt"
        table.unlink(missing_ok=True)
        run([sys.executable, "-m", "model.table", str(table)], folder / "table.log", ROOT)
        if not table.is_file():
            raise BenchError("the model wrote no table")
        cases = table_cases(table)

        search = simulate(SEARCH_BENCH, folder, [f"+table={table}"])
        found = figures(search, ("cases", "checks", "failures"))
        if found["cases"] != cases:
            raise BenchError(f"the bench ran {found['cases']} of {cases} cases")
        search_misses = misses(search, "FAIL ")
        if len(search_misses) != found["failures"]:
            raise BenchError(f"{found['failures']} failures counted, {len(search_misses)} listed")

        reset = simulate(RESET_BENCH, folder)
        found.update(figures(reset, ("unknown_after_reset",)))
        reset_misses = misses(reset, "unknown after reset")
        if bool(reset_misses) != bool(found["unknown_after_reset"]):
            raise BenchError(f"{found['unknown_after_reset']} unknown bits counted, {len(reset_misses)} listed")
    except (BenchError, OSError) as error:
        print(f"error: logic bench: {error}")
        return 1

    shown = (search_misses + reset_misses)[:SHOWN_MISSES]
    for line in shown:
        print(line)
    if len(search_misses) + len(reset_misses) > len(shown):
        print(f"* {len(search_misses) + len(reset_misses) - len(shown)} more misses in {folder}")
    print(f"failures = {found['failures']}")
    print(f"checks = {found['checks']}")
    print(f"unknown_after_reset = {found['unknown_after_reset']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
