# Generates doc/port_note_lambda.png from the logs of make lambda: python3 doc/port_note_lambda.py [PNG]
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FixedLocator, ScalarFormatter

sys.path.insert(0, "datasheet")
from lambda_table import CORNERS, LOGS, TAGS, read

png = sys.argv[1] if len(sys.argv) > 1 else "doc/port_note_lambda.png"

figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
for corner in CORNERS:
    _, loads = read(corner)
    current = [loads[tag]["id_ma"] for tag in TAGS[1:]]
    left.plot(current, [loads[tag]["lambda"] for tag in TAGS[1:]], marker="o", markersize=3, label=corner)
    right.plot(current, [loads[tag]["k"] for tag in TAGS[1:]], marker="o", markersize=3, label=f"{corner}, Mc")
    right.plot(current, [loads[tag]["kp"] for tag in TAGS[1:]], linestyle="--", color=right.lines[-1].get_color())

left.set_ylabel(r"λ = 1/($r_o I_D$) (1/V)")
right.set_ylabel(r"K = $R_c/r_o$ (dashed: with Rp)")
right.set_yscale("log")
right.yaxis.set_major_locator(FixedLocator([3, 5, 10, 20, 50]))
right.yaxis.set_major_formatter(ScalarFormatter())
right.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
for axes in (left, right):
    axes.set_xscale("log")
    axes.set_xlabel("pass current (mA)")
    axes.grid(True, which="both", linewidth=0.3)
left.legend(fontsize=7)
dates = {time.strftime("%Y-%m-%d", time.gmtime((LOGS / f"{corner}.log").stat().st_mtime)) for corner in CORNERS}
figure.suptitle(f"signoff sim datasheet/ventrack.toml lambda (make lambda), {', '.join(sorted(dates))}, "
                "schematic pass device", fontsize=8)
figure.tight_layout()
figure.savefig(png)
