from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from aresize import fit


def device_plot(table, vsb_range, folder, vds=fit.FIT_VDS):
    """gm/ID against ID/W at VSB = 0, and VTH against VSB with its fit, for every tabulated L."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.5))
    vgs = table.axes["vgs"]
    vsb = np.linspace(vsb_range[0], vsb_range[1], 61)
    for length in table.axes["length"]:
        current = table.lookup("id", length, vgs, vds, 0.0)
        gm = table.lookup("gm", length, vgs, vds, 0.0)
        shown = current > 1e-15
        left.semilogx(current[shown] / table.width, gm[shown] / current[shown], label=f"L = {length:g} um")

        result = fit.fit_table(table, length, vsb_range, vds)
        points = table.axes["vsb"][(table.axes["vsb"] >= vsb_range[0]) & (table.axes["vsb"] <= vsb_range[1] + 1e-9)]
        line, = right.plot(vsb, result.vth(vsb), label=f"L = {length:g} um, gamma {result.gamma:.3f}")
        right.plot(points, table.lookup("vth", length, fit.FIT_VGS, vds, points), "o", color=line.get_color())

    left.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)", title=f"{table.device} {table.corner}, VDS = {vds:g} V")
    right.set(xlabel="VSB (V)", ylabel="VTH (V)", title="VTH against VSB: table (dots) and fit (lines)")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()

    path = Path(folder) / f"{table.device}_{table.corner}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
