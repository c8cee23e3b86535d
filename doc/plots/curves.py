# ------------------------------------------------------------------------------
# curves.py  Datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
# Writes the committed curve plots of doc/ from the run folders that
# `make signoff` leaves in build/signoff/yuctsense, for example:
#   $PYTHON_EXE doc/plots/curves.py build/signoff/yuctsense doc
# matplotlib is the only package beyond the standard library.

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}

if len(sys.argv) != 3:
    sys.exit("usage: curves.py RUN_FOLDER OUT_FOLDER")
run, out = sys.argv[1], sys.argv[2]


def figures(path):
    """Every 'name = number' line of a bench log, as a dict."""
    if not os.path.isfile(path):
        sys.exit(f"curves: no log {path}")
    found = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def temperature(label):
    return -float(label[1:]) if label.startswith("m") else float(label)


# ---------------------------------------------------------------- frequency
plt.figure(figsize=(5.5, 3.6), dpi=110)
for corner in CORNERS:
    values = figures(os.path.join(run, "spec", "tempco", corner, "post.log"))
    points = sorted((temperature(match.group(1)), value) for name, value in values.items()
                    for match in [re.match(r"^freq_mhz_(m?\d+)c$", name)] if match)
    if len(points) < 2:
        sys.exit(f"curves: the tempco bench at {corner} printed no frequencies")
    plt.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3,
             color=COLOURS[corner], label=corner)
plt.xlabel("Temperature (C)")
plt.ylabel("fout at code 10 (MHz)")
plt.title("Frequency against temperature (tempco bench, extracted leaves)", fontsize=9)
plt.grid(alpha=0.3)
plt.legend(fontsize=8)
plt.tight_layout()
plt.savefig(os.path.join(out, "yuctsense-frequency.png"))

# ---------------------------------------------------------------- trimmed error
plt.figure(figsize=(5.5, 3.6), dpi=110)
for corner in CORNERS:
    folder = os.path.join(run, "spec", "model", corner)
    path = os.path.join(folder, "trimmed.txt")
    if not os.path.isfile(path):
        sys.exit(f"curves: no model curve {path}")
    printed = figures(os.path.join(folder, "command.log"))
    rows = [line.split() for line in open(path) if line.strip()]
    vdd = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}[corner]
    points = [(float(t), float(e)) for t, v, e in rows if abs(float(v) - vdd) < 1e-6]
    plt.plot([p[0] for p in points], [p[1] for p in points], "-", color=COLOURS[corner],
             label=f"{corner} model")
    macro = [(temperature(match.group(1)), value) for name, value in printed.items()
             for match in [re.match(r"^macro_error_c_(m?\d+)c$", name)] if match]
    if len(macro) != 3:
        sys.exit(f"curves: the model bench at {corner} printed {len(macro)} transistor errors")
    plt.plot([p[0] for p in macro], [p[1] for p in macro], "s", color=COLOURS[corner],
             label=f"{corner} transistors")
plt.axhline(2.5, color="grey", lw=0.8, ls="--")
plt.axhline(-2.5, color="grey", lw=0.8, ls="--")
plt.xlabel("Temperature (C)")
plt.ylabel("Error after trim at 25 and 85 C (C)")
plt.title("Trimmed error (model bench: model and extracted leaves)", fontsize=9)
plt.grid(alpha=0.3)
plt.legend(fontsize=7, ncol=2)
plt.tight_layout()
plt.savefig(os.path.join(out, "yuctsense-trimmed-error.png"))
