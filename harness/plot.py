"""One PNG per cell, netlist and corner: the four sweeps, regions shaded, minimum marked."""
import os

from common.paths import BUILD

# matplotlib keeps a font cache; keep it in the build folder, not in HOME
os.environ.setdefault("MPLCONFIGDIR", str(BUILD / "matplotlib"))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SHADE = {"failure": "#f4b6b6", "metastable": "#f7e3a1", "stable": "#c9e8c3"}
METRIC = {"setup": "D-to-Q", "hold": "hold + Clk-to-Q"}


def _panel(ax, kind, edge, s):
    pts = [p for p in s["points"] if p["offset"] is not None]
    off = [p["offset"] * 1e3 for p in pts]
    # shade each point's region out to the midpoints with its neighbours
    for i, p in enumerate(pts):
        lo = off[i] if i == 0 else (off[i - 1] + off[i]) / 2
        hi = off[i] if i == len(pts) - 1 else (off[i] + off[i + 1]) / 2
        ax.axvspan(lo, hi, color=SHADE[p["region"]], lw=0)
    cap = [p for p in pts if p["captured"]]
    x = [p["offset"] * 1e3 for p in cap]
    ax.plot(x, [p["clk_q"] * 1e3 for p in cap], ".-", label="Clk-to-Q")
    ax.plot(x, [p["metric"] * 1e3 for p in cap], ".-", label=METRIC[kind])
    ax.plot([s["opt_offset"] * 1e3], [s["min_metric"] * 1e3], "k*", ms=12,
            label=f"minimum {s['min_metric'] * 1e3:.1f} ps at {s['opt_offset'] * 1e3:.1f} ps")
    ax.axvline(s["opt_offset"] * 1e3, color="k", lw=0.6, ls=":")
    # zoom on the failure edge and the minimum; the far stable points add nothing
    step = s["coarse_step"] * 1e3
    left = (s["failure_boundary"] * 1e3 if s["failure_boundary"] is not None else x[0]) - step
    right = max(s["opt_offset"], s["stable_boundary"] or s["opt_offset"]) * 1e3 + 3 * step
    ax.set_xlim(left, right)
    ax.set_ylim(0, max(s["min_metric"], s["stable_clk_q"]) * 1e3 * 1.6)
    ax.set_title(f"{kind}, D {edge}" if kind == "setup" else f"hold, trailing D {edge}")
    ax.set_xlabel("offset (ps): Clk - D" if kind == "setup" else "offset (ps): D - Clk")
    ax.set_ylabel("ps")
    ax.legend(fontsize=7, loc="upper right")


def plot(res, path):
    fig, axes = plt.subplots(2, 2, figsize=(11, 8))
    for i, kind in enumerate(("setup", "hold")):
        for j, edge in enumerate(("rise", "fall")):
            _panel(axes[i][j], kind, edge, res[kind][edge])
    fig.suptitle(f"{res['cell']} ({res['variant']}), {res['corner']} {res['vdd']} V "
                 f"{res['temp']:g} C: red failure, yellow metastable, green stable")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path
