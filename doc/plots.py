#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tester import measure, records  # noqa: E402

SIZE = (8, 5)
DPI = 100
LEVEL_CORNERS = ("tt", "ss_hot", "ff_cold")
# a trimmed code this close to a rail means the bank ran out of range, so the point is not balanced
RAIL_MARGIN = 1


def band_series(rows):
    """{case: (frequency_ghz, iso_db, (r, c))} in the order the cases first appear."""
    series = {}
    for row in rows:
        case = row["case"]
        if case not in measure.ANTENNA_CASES:
            raise records.RecordError(f"unknown antenna case {case!r}")
        frequency, isolation, codes = series.setdefault(case, ([], [], (int(row["r_code"]), int(row["c_code"]))))
        if codes != (int(row["r_code"]), int(row["c_code"])):
            raise records.RecordError(f"{case} changes codes within its sweep")
        frequency.append(row["frequency_ghz"])
        isolation.append(row["iso_db"])
    return series


def level_series(rows):
    """Isolation against Tx level at the trimmed code (the rows with no code offset), sorted by level."""
    chosen = sorted((row for row in rows if row["dr"] == 0 and row["dc"] == 0), key=lambda row: row["level_dbm"])
    if len(chosen) < 2:
        raise records.RecordError("fewer than two levels at the trimmed code")
    levels = [row["level_dbm"] for row in chosen]
    if len(set(levels)) != len(levels):
        raise records.RecordError("a level appears twice at the trimmed code")
    return levels, [row["iso_ac_db"] for row in chosen], [row["iso_tran_db"] for row in chosen]


def balanced(row):
    return measure.rail_distance(int(row["c_code"]), 7) >= RAIL_MARGIN and \
        measure.rail_distance(int(row["r_code"]), 8) >= RAIL_MARGIN


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > 100_000:
        raise records.RecordError(f"{path} is {size} bytes, over 100 kB")
    return path


def plot_band(record, path):
    rows = records.read(record, ("case", "r_code", "c_code", "frequency_ghz", "iso_db"))
    figure, axes = plt.subplots(figsize=SIZE)
    for case, (frequency, isolation, codes) in band_series(rows).items():
        axes.plot(frequency, isolation, label=f"{case} (R {codes[0]}, C {codes[1]})")
    axes.axhline(45, color="k", linestyle="--", linewidth=0.8)
    axes.axvspan(2.44, 2.46, color="0.9", zorder=0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Isolation (dB)")
    axes.set_title("Isolation after trim at 2.45 GHz, k = 1, tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"schematic blocks with the extracted bridge, {os.path.relpath(record, ROOT)} (tester/band.py); "
                     "dashed line 45 dB, shaded 2.44 to 2.46 GHz")
    return save(figure, path)


def plot_ratio(record, path):
    rows = records.read(record, ("n2", "k", "r_code", "c_code", "il_db", "nf_db"))
    rows.sort(key=lambda row: row["k"])
    figure, axes = plt.subplots(figsize=SIZE)
    ratios = [row["k"] for row in rows]
    axes.plot(ratios, [row["il_db"] for row in rows], "o-", label="Tx insertion loss")
    axes.plot(ratios, [row["nf_db"] for row in rows], "s-", label="Rx noise figure (estimate)")
    off = [row for row in rows if not balanced(row)]
    if off:
        axes.plot([row["k"] for row in off], [row["il_db"] for row in off], "kx", markersize=9,
                  label="balance code on a rail")
        axes.plot([row["k"] for row in off], [row["nf_db"] for row in off], "kx", markersize=9)
    axes.set_xscale("log")
    axes.set_xticks([0.5, 0.7, 1, 1.4, 2])
    axes.set_xticklabels(["0.5", "0.7", "1", "1.4", "2"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Design bridge ratio k = (13 + n2)/(29 - n2)")
    axes.set_ylabel("dB")
    axes.set_title("Tx insertion loss and Rx noise figure against k, balanced at each k, tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"schematic blocks with the extracted bridge, matched antenna, {os.path.relpath(record, ROOT)} "
                     "(tester/ratio.py); NF from .noise with on switches counted as 4kT G")
    return save(figure, path)


def plot_level(record_pattern, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(LEVEL_CORNERS):
        record = record_pattern.format(corner=corner)
        rows = records.read(record, ("corner", "level_dbm", "dr", "dc", "iso_ac_db", "iso_tran_db"))
        levels, ac, transient = level_series(rows)
        colour = f"C{index}"
        axes.plot(levels, transient, "o-", color=colour, label=f"{corner}, transient")
        axes.plot(levels, ac, "--", color=colour, linewidth=0.8, label=f"{corner}, AC")
    axes.axhline(45, color="k", linestyle=":", linewidth=0.8)
    axes.set_ylim(bottom=min(40.0, axes.get_ylim()[0]))
    axes.set_xlabel("Tx level at the antenna (dBm)")
    axes.set_ylabel("Isolation (dB)")
    axes.set_title("Isolation against Tx level at the AC-trimmed code, matched antenna, k = 1")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=3, loc="lower left")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, "schematic blocks with the extracted bridge, doc/level_CORNER.csv (tester/level.py); "
                     "AC search at 2.45 GHz, transient 52 ns at each level")
    return save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from the committed records")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    try:
        made = [
            plot_band(os.path.join(ROOT, "doc", "band_tt.csv"), os.path.join(options.out, "isolation_band.png")),
            plot_ratio(os.path.join(ROOT, "doc", "ratio_tt.csv"), os.path.join(options.out, "ratio.png")),
            plot_level(os.path.join(ROOT, "doc", "level_{corner}.csv"), os.path.join(options.out, "isolation_level.png")),
        ]
    except (records.RecordError, measure.MeasureError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(f"{path}: {os.path.getsize(path)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
