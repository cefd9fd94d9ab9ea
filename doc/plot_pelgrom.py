import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from akaread import tables  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "pelgrom.png"


def main():
    fits = tables.load_pelgrom()
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), constrained_layout=True)
    for kind, colour in zip(tables.DEVICES, ("tab:blue", "tab:red")):
        fit = fits[kind]
        x = [tables.area_factor(point["w"], point["l"]) for point in fit["points"]]
        line = [0, max(x) * 1.05]
        axes[0].plot(x, [point["sigma_vt"] * 1e3 for point in fit["points"]], "o", color=colour, label=f"{kind}, Monte Carlo")
        axes[0].plot(line, [value * fit["a_vt"] * 1e3 for value in line], "-", color=colour,
                     label=f"{kind}, A_VT = {fit['a_vt'] * 1e3:.2f} mV um")
        axes[1].plot(x, [point["sigma_beta"] * 100 for point in fit["points"]], "o", color=colour, label=f"{kind}, Monte Carlo")
        axes[1].plot(line, [value * fit["a_beta"] * 100 for value in line], "-", color=colour,
                     label=f"{kind}, A_beta = {fit['a_beta'] * 100:.2f} % um")
    axes[0].set_ylabel("sigma(dVT) of a pair (mV)")
    axes[1].set_ylabel("sigma(dbeta/beta) of a pair (%)")
    for axis in axes:
        axis.set_xlabel("1/sqrt(W L) (1/um)")
        axis.set_xlim(left=0)
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    samples = fits["nmos"]["points"][0]["samples"]
    figure.suptitle(f"sg13_lv pairs, mos_tt_mismatch, 27 C, {samples} samples per area", fontsize=10)
    figure.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
