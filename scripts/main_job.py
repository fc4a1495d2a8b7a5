"""The main job: the whole circuit at the typical corner, a trim at +300 fF and then 0, +80 and -80 fF, as a table."""

import subprocess
import sys
from pathlib import Path

RUN = Path("build/signoff/lilcap.sim.function/spec/function/tt")


def main():
    done = subprocess.run(["signoff", "sim", "signoff/lilcap.toml", "function", "--corner", "tt"], text=True,
                          capture_output=True)
    print(done.stdout.strip().splitlines()[-1] if done.stdout.strip() else done.stderr)
    figures = RUN / "figures.txt"
    if done.returncode or not figures.is_file():
        print(done.stdout + done.stderr)
        print(f"the function bench gave no figures; see {RUN}/run.log")
        return 1
    lines = figures.read_text().splitlines()
    values = dict(line.split(" = ") for line in lines if " = " in line)
    print(f"\ntrim code after the search: {values.get('trim_code')}\n")
    print("| sample | time (us) | rest (fF) | dC (fF) | OUTP - OUTN (mV) | as fF at 16 mV/fF |")
    print("|---|---|---|---|---|---|")
    for line in lines:
        if line.startswith("sample "):
            fields = dict(part.split("=") for part in line.split()[2:])
            output = float(fields["out_mv"])
            print(f"| {line.split()[1]} | {fields['t_us']} | {fields['rest']} | {fields['dc']} | {output:.1f} | {output / 16:.2f} |")
    print(f"\nworst deviation after the trim: {values.get('error_ff')} fF (function_tt allows 12.4 fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
