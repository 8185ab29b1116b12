#!/usr/bin/env python3
# Generates the datasheet's plots (doc/*.png but the layout pictures) from a sign-off run's folder (make plots)
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_folder as rf  # noqa: E402

BITS = 6
MID_CODE = 32
REFERENCE_OVERDRIVE_MV = 10.0   # the model's vref, unless its bench prints vref_mv
SIZE_IN = (6, 4)                # at 100 dpi: 600 x 400 px
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}

_OVERDRIVE = re.compile(r"^delay_od(\d+(?:p\d+)?)_ps$")
_RESPONSE = re.compile(r"^response_clk_(lo|hi)_(ghz|gain)_(\d+)$")


# ---------------------------------------------------------------- MODELS OF THE FIGURES

def vos_at(code, vos32, weights):
    """Offset at a code (half = 0): Vos(c) = vos32 + sum_k w_k (b_k(c) - b_k(32))."""
    if not 0 <= code < 1 << BITS or len(weights) != BITS:
        raise rf.RunError("code %r or %d weights out of range" % (code, len(weights)))
    return vos32 + sum(w * (((code >> k) & 1) - ((MID_CODE >> k) & 1))
                       for k, w in enumerate(weights))


def delay_fit(overdrive_mv, t0_ps, tau_ps, reference_mv=REFERENCE_OVERDRIVE_MV):
    """The model's delay: t0 + tau ln(vref / |v|)."""
    return t0_ps + tau_ps * math.log(reference_mv / abs(overdrive_mv))


def overdrive_mv(name):
    """Overdrive in mV of a figure delay_od<N>_ps (0p5 for 0.5); None for other names."""
    m = _OVERDRIVE.match(name)
    return float(m.group(1).replace("p", ".")) if m else None


# ---------------------------------------------------------------- READING

def nominal_runs(run_root, bench):
    runs = {c: path for (c, s), path in rf.bench_runs(run_root, bench).items() if s == 0}
    if not runs:
        raise rf.RunError("%s/spec/%s: the bench has no nominal runs" % (run_root, bench))
    return runs


def ordered(corners):
    known = [c for c in COLOURS if c in corners]
    return known + sorted(c for c in corners if c not in COLOURS)


def delay_points(run_root):
    """{corner: (points [(mV, ps)], t0_ps, tau_ps, vref_mv)} from the model bench."""
    out = {}
    for corner, path in nominal_runs(run_root, "model").items():
        figures = rf.run_log(path)
        points = sorted((overdrive_mv(n), rf.figure(figures, n, path))
                        for n in figures if overdrive_mv(n) is not None)
        t0 = rf.figure(figures, "t0_ps", path)
        tau = rf.figure(figures, "tau_ps", path)
        vref = rf.figure(figures, "vref_mv", path) or REFERENCE_OVERDRIVE_MV
        if not points or t0 is None or tau is None:
            raise rf.RunError("%s: needs delay_od<N>_ps, t0_ps and tau_ps" % path)
        if any(v is None for _, v in points):
            raise rf.RunError("%s: a delay_od<N>_ps has no value" % path)
        out[corner] = (points, t0, tau, vref)
    return out


def response_points(run_root):
    """{corner: {"lo"|"hi": [(GHz, gain)]}} from the preamp_ac bench's response points."""
    out = {}
    for corner, path in nominal_runs(run_root, "preamp_ac").items():
        figures = rf.run_log(path)
        found = {}
        for name in figures:
            m = _RESPONSE.match(name)
            if m:
                found.setdefault(m.group(1), {}).setdefault(int(m.group(3)), {})[m.group(2)] = \
                    rf.figure(figures, name, path)
        if set(found) != {"lo", "hi"}:
            raise rf.RunError("%s: no response points for both clock phases" % path)
        out[corner] = {}
        for phase, points in found.items():
            if any(set(p) != {"ghz", "gain"} for p in points.values()):
                raise rf.RunError("%s: a response point lacks its frequency or gain" % path)
            out[corner][phase] = [(points[k]["ghz"], points[k]["gain"]) for k in sorted(points)]
    return out


def residual_samples(run_root):
    """{corner: [(sample, figures or None)]} of the residual bench; None for a run that printed
    no residual (it stopped)."""
    out = {}
    for (corner, sample), path in rf.bench_runs(run_root, "residual").items():
        if sample == 0:
            continue
        figures = rf.run_log(path)
        if rf.figure(figures, "residual_mv", path) is None:
            entry = None
        else:
            names = ["untrimmed_mv", "code", "half", "wh_mv"] + ["w%d_mv" % k for k in range(BITS)]
            entry = {n: rf.figure(figures, n, path) for n in names + ["residual_mv"]}
            if any(v is None for v in entry.values()):
                raise rf.RunError("%s: prints residual_mv but not all of %s" % (path, names))
        out.setdefault(corner, []).append((sample, entry))
    if not out:
        raise rf.RunError("%s/spec/residual: the bench has no sample runs" % run_root)
    return {c: sorted(v, key=lambda pair: pair[0]) for c, v in out.items()}


def source_text(run_root, bench):
    cells = set()
    for path in rf.bench_runs(run_root, bench).values():
        cells.update(rf.extracted_cells(path) or [])
    return "extracted " + " and ".join(sorted(cells)) if cells else "schematic"


# ---------------------------------------------------------------- PLOTS

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    return plt, fig, ax


def save(plt, fig, path):
    from PIL import Image
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    # a 64-colour palette keeps each plot well under 80 kB
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print("plots: wrote %s" % path)


def plot_delay(run_root, path):
    data = delay_points(run_root)
    plt, fig, ax = new_figure()
    for corner in ordered(data):
        points, t0, tau, vref = data[corner]
        xs = [p[0] for p in points]
        ax.plot(xs, [p[1] for p in points], "o", color=COLOURS.get(corner), label=corner)
        grid = [min(xs) * (max(xs) / min(xs)) ** (i / 50) for i in range(51)]
        ax.plot(grid, [delay_fit(x, t0, tau, vref) for x in grid], "-", color=COLOURS.get(corner))
    ax.plot([10], [400], "x", color="grey", markersize=8, label="limit, 400 ps at 10 mV")
    ax.set_xscale("log")
    ticks = sorted({x for points, _, _, _ in data.values() for x, _ in points} | {10})
    ax.set_xticks(ticks)
    ax.set_xticklabels(["%g" % x for x in ticks])
    ax.minorticks_off()
    ax.set_xlabel("differential input (mV)")
    ax.set_ylabel("clk to dout (ps)")
    ax.set_title("Delay against overdrive: transistors (dots), model fit (lines)", fontsize=10)
    ax.legend(fontsize=8, loc="center right", ncol=2)
    ax.grid(True, which="both", alpha=0.3)
    save(plt, fig, path)


def plot_response(run_root, path):
    data = response_points(run_root)
    plt, fig, ax = new_figure()
    for corner in ordered(data):
        for phase, style in (("hi", "-"), ("lo", "--")):
            points = data[corner][phase]
            ax.plot([p[0] for p in points], [p[1] for p in points], style,
                    color=COLOURS.get(corner), label=corner if phase == "hi" else None)
    ax.axhline(3, color="grey", linestyle=":")
    ax.axvline(2, color="grey", linestyle=":")
    ax.set_xscale("log")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential gain (V/V)")
    ax.set_title("Preamp response, %s\nclk high (evaluation) solid, clk low (precharge) dashed"
                 % source_text(run_root, "preamp_ac"), fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    save(plt, fig, path)


def plot_offset_code(run_root, path, per_corner=3):
    data = residual_samples(run_root)
    plt, fig, ax = new_figure()
    codes = list(range(1 << BITS))
    for corner in ordered(data):
        taken = []
        for s, e in data[corner]:
            if len(taken) == per_corner:
                break
            if e is None:
                print("plots: offset_code: %s sample %d printed no figures, passed over" % (corner, s))
            else:
                taken.append((s, e))
        if len(taken) < per_corner:
            raise rf.RunError("residual at %s: %d samples with figures, %d wanted"
                              % (corner, len(taken), per_corner))
        for i, (s, e) in enumerate(taken):
            weights = [e["w%d_mv" % k] for k in range(BITS)]
            ax.plot(codes, [vos_at(c, e["untrimmed_mv"], weights) for c in codes], "-",
                    color=COLOURS.get(corner), linewidth=0.8, label=corner if i == 0 else None)
            code = int(e["code"])
            ax.plot([code], [vos_at(code, e["untrimmed_mv"], weights)], "o",
                    color=COLOURS.get(corner), markersize=4)
    ax.axhline(0, color="grey", linewidth=0.8)
    ax.set_xlabel("trim code")
    ax.set_ylabel("input-referred offset (mV)")
    ax.set_title("Offset against trim code, %d samples a corner (dot: code picked)" % per_corner,
                 fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(True, alpha=0.3)
    save(plt, fig, path)


def plot_residual(run_root, path):
    data = residual_samples(run_root)
    plt, fig, ax = new_figure()
    corners = ordered(data)
    for i, corner in enumerate(corners):
        entries = data[corner]
        xs = [i + (s - (len(entries) + 1) / 2) * 0.04 for s, e in entries if e is not None]
        ys = [e["residual_mv"] for s, e in entries if e is not None]
        ax.plot(xs, ys, "o", color=COLOURS.get(corner), markersize=4)
        missing = sum(1 for _, e in entries if e is None)
        if missing:
            ax.annotate("%d of %d\nnot measured" % (missing, len(entries)), (i, 0.05),
                        ha="center", fontsize=7)
    ax.axhline(1.5, color="grey", linestyle=":", label="limit 1.5 mV")
    ax.set_xticks(range(len(corners)))
    ax.set_xticklabels(corners)
    ax.set_ylim(bottom=0)
    ax.set_ylabel("residual offset, worse preset (mV)")
    ax.set_title("Residual offset after calibration, every sample", fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(True, axis="y", alpha=0.3)
    save(plt, fig, path)


PLOTS = [("delay_overdrive", plot_delay), ("preamp_response", plot_response),
         ("offset_code", plot_offset_code), ("residual", plot_residual)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generates the datasheet's plots from a sign-off run's folder.")
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/scout_slicer")
    parser.add_argument("--out", default=os.path.join(rf.ROOT, "doc"))
    parser.add_argument("--without-model", action="store_true",
                        help="make every plot but the delay plot, which needs the model bench")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    failed = []
    for name, plot in PLOTS:
        if name == "delay_overdrive" and args.without_model:
            print("plots: %s not made (--without-model)" % name)
            continue
        try:
            plot(args.run, os.path.join(args.out, name + ".png"))
        except rf.RunError as e:
            print("plots: %s FAILED: %s" % (name, e), file=sys.stderr)
            failed.append(name)
    if failed:
        print("plots: not made: %s" % ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
