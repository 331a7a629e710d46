"""Lock transient plot from a loop bench run folder."""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def icarus_record(log):
    """Cycle records from the behavioural closed loop in Icarus (tb/tb_loop.sv)."""
    rows = re.findall(r"^cycle\s+(\d+) phase\s+(-?\d+) lsb error\s+(-?[\d.]+) ps fine\s+(\d+)",
                      Path(log).read_text(), re.MULTILINE)
    if not rows:
        sys.exit(f"{log} holds no cycle records")
    return np.array([tuple(float(value) for value in row) for row in rows],
                    dtype=[("cycle", float), ("decoded_lsb", float), ("phase_ps", float), ("fine_count", float)])


def main(source, png, title):
    if Path(source).is_dir():
        record = Path(source) / "settling.csv"
        if not record.is_file():
            sys.exit(f"{record} is missing; run the loop bench first")
        data = np.genfromtxt(record, delimiter=",", names=True)
    else:
        data = icarus_record(source)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    top.plot(data["cycle"], data["phase_ps"], marker=".", lw=1)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    bottom.step(data["cycle"], data["fine_count"], where="post", lw=1)
    bottom.set_ylabel("fine count")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER_OR_ICARUS_LOG PNG TITLE")
    main(*sys.argv[1:])
