"""Lock transient plot from a loop bench run folder."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(run_folder, png):
    record = Path(run_folder) / "settling.csv"
    if not record.is_file():
        sys.exit(f"{record} is missing; run the loop bench first")
    data = np.genfromtxt(record, delimiter=",", names=True)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    top.plot(data["cycle"], data["phase_ps"], marker=".", lw=1)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title("Settling at N = 16 from a 20 ps phase error")
    bottom.step(data["cycle"], data["fine_count"], where="post", lw=1)
    bottom.set_ylabel("fine count")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
