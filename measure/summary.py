"""One-line summary of a `signoff sim` log, for make sim and make wake."""

import re
import sys


def figures(text, bench):
    found = {}
    for line in text.splitlines():
        if line.startswith(f"{bench} "):
            for name, value in re.findall(r"(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)", line):
                found[name] = float(value)
    return found


def view(text):
    """Which netlists the run simulated, from signoff's closing line."""
    match = re.search(r"Schematic of ([\w, ]+);", text)
    if match:
        schematic = {cell.strip() for cell in match.group(1).split(",")}
        return "schematic" if "addit_core" in schematic else "extracted"
    if "xtracted" in text:
        return "extracted"
    return "configured netlists"


def main():
    bench, path = sys.argv[1], sys.argv[2]
    with open(path) as handle:
        text = handle.read()
    found = figures(text, bench)
    try:
        if bench == "tone":
            print(f"HRR {found['hrr_db']:.1f} dB ({view(text)}) P3f0 {found['p3f0_dbm']:.1f} dBm")
        else:
            print(f"wake-up {found['t_wake_ns']:.1f} ns ({view(text)})")
    except KeyError as missing:
        sys.exit(f"{path}: the {bench} bench printed no {missing.args[0]}")


if __name__ == "__main__":
    main()
