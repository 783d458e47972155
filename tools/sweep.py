"""Power, flash fraction and lost samples against clock rate, from the runs of `make sweep`."""
import argparse
import csv
import glob
import os
import re
import subprocess
import sys

FIGURES = ("power_mw", "flash_fraction", "lost_samples", "max_error_lsb")


def read_post(path):
    found = {}
    with open(path) as f:
        for line in f:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in FIGURES:
                found[match.group(1)] = float(match.group(2))
    return found


def collect(root):
    rows = []
    for post in sorted(glob.glob(os.path.join(root, "sweep_*", "spec", "adc_power", "*", "post.log"))):
        run = os.path.basename(os.path.dirname(post))
        match = re.match(r"^(\w+?)_tclk_([0-9.e+-]+)$", run)
        if not match:
            raise SystemExit(f"unread run folder {run}")
        corner, tclk = match.group(1), float(match.group(2))
        figures = read_post(post)
        missing = [name for name in FIGURES if name not in figures]
        row = {"corner": corner, "rate_msps": round(1e-6 / tclk, 1), "run": os.path.relpath(os.path.dirname(post))}
        row.update({name: figures.get(name, "") for name in FIGURES})
        row["note"] = "no " + ", ".join(missing) if missing else ""
        rows.append(row)
    if not rows:
        raise SystemExit(f"no sweep runs under {root}")
    return sorted(rows, key=lambda row: (row["corner"], row["rate_msps"]))


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (power, flash) = plt.subplots(1, 2, figsize=(7, 2.8))
    for corner in sorted({row["corner"] for row in rows}):
        mine = [row for row in rows if row["corner"] == corner and row["power_mw"] != ""]
        rates = [row["rate_msps"] for row in mine]
        power.plot(rates, [row["power_mw"] for row in mine], "o-", label=corner)
        flash.plot(rates, [row["flash_fraction"] for row in mine], "o-", label=corner)
    power.set_xlabel("clock rate (MS/s)")
    power.set_ylabel("supply power (mW)")
    flash.set_xlabel("clock rate (MS/s)")
    flash.set_ylabel("flash fraction")
    power.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--csv", default="doc/sweep.csv")
    parser.add_argument("--png", default="")
    parser.add_argument("--commit", default="")
    args = parser.parse_args()
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                           text=True, check=True).stdout.strip()
    rows = collect(args.runs)
    with open(args.csv, "w", newline="") as f:
        f.write(f"# written by tools/sweep.py from the adc_power runs in build/signoff/sweep_CORNER (make sweep) at commit {commit} (schematic)\n")
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    if args.png:
        plot(rows, args.png)
    return 1 if any(row["note"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
