#!/usr/bin/env python3
# ==========================================================================
#  plots.py
#  Datasheet plots from a sign-off run folder
# ==========================================================================
#
# Generates doc/tuning.png, doc/pushing.png, doc/lo_swing.png,
# doc/startup.png, doc/divout.png and the characteristics table
# doc/characteristics.rst from the folder that
# `signoff run signoff/drumlo.toml` leaves (build/signoff/drumlo), with
# rtl/drumlo_model.sv for the tuning curves. Usage:
#
#   python3 doc/plots.py build/signoff/drumlo 'the clean-clone run at commit X'
#
# It needs matplotlib (pip install matplotlib) and Icarus Verilog.

import csv
import os
import re
import subprocess
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:green"}
MAX_BYTES = 150_000


def fail(message):
    sys.exit(f"plots: {message}")


def bench_dir(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        fail(f"no run folder {path}")
    return path


def read_record(path):
    if not os.path.isfile(path):
        fail(f"no record {path}")
    times, values = [], []
    with open(path) as channel:
        for number, line in enumerate(channel, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except (ValueError, IndexError):
                if number == 1:
                    continue
                fail(f"{path} line {number} is not a time and a value")
    if len(times) < 2:
        fail(f"{path} holds no samples")
    return times, values


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"no {path}")
    with open(path) as channel:
        return list(csv.DictReader(channel))


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        fail(f"{name} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote doc/{name} ({size} bytes)")


# ==========================================================================
#  Tuning curves from the model, with the extracted core's band ends
# ==========================================================================

SWEEP_TB = r"""
`timescale 1ns / 1fs
module sweep;
    real  vtune;
    logic en = 1'b0;
    logic [1:0] trim;
    real  f_lo, a_tank, a_lo, amp;
    logic divout, ampok;
    real  vdd, temp;
    drumlo_model dut (.vdd(vdd), .vddt(2.5), .vtune(vtune), .temp(temp),
                      .en(en), .test(1'b0), .trim(trim), .f_lo(f_lo),
                      .a_tank(a_tank), .a_lo(a_lo), .divout(divout),
                      .amp(amp), .ampok(ampok));
    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp))
            $fatal(1, "sweep: +vdd and +temp are needed");
        en = 1'b1;
        for (int code = 0; code < 4; code++) begin
            trim = code;
            for (int k = 0; k <= 20; k++) begin
                vtune = 0.1 + 0.05 * k;
                #10;
                $display("point %0d %.3f %.6e", code, vtune, f_lo);
            end
        end
        $finish;
    end
endmodule
"""


def model_sweep(params, vdd, temp, work):
    bench = os.path.join(work, "sweep.sv")
    with open(bench, "w") as channel:
        channel.write(SWEEP_TB)
    image = os.path.join(work, "sweep.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image,
                    os.path.join(ROOT, "rtl", "drumlo_model.sv"), bench], check=True)
    result = subprocess.run(["vvp", "-n", image, f"+drumlo_params={params}",
                             f"+vdd={vdd}", f"+temp={temp}"],
                            check=True, capture_output=True, text=True)
    curves = {}
    for line in result.stdout.splitlines():
        if line.startswith("point"):
            _, code, vtune, frequency = line.split()
            curves.setdefault(int(code), []).append((float(vtune), float(frequency) / 1e9))
    if len(curves) != 4 or any(len(points) != 21 for points in curves.values()):
        fail(f"model sweep with {params} printed {len(curves)} codes")
    return curves


def corner_supply(params):
    found = {}
    with open(params) as channel:
        for line in channel:
            fields = line.split()
            if len(fields) == 4 and fields[0] in ("vdd0", "temp0"):
                found[fields[0]] = float(fields[3])
    if len(found) != 2:
        fail(f"{params} holds no vdd0 and temp0")
    return found["vdd0"], found["temp0"]


def band_ends(run, corner):
    path = os.path.join(bench_dir(run, "tuning", corner), "command.log")
    ends = {}
    with open(path) as channel:
        for line in channel:
            match = re.match(r"code (\d)\s+([\d.]+) to ([\d.]+) GHz", line)
            if match:
                ends[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if len(ends) != 4:
        fail(f"{path} holds {len(ends)} band lines, expected 4")
    return ends


def tuning(run):
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.4), sharey=True)
    with tempfile.TemporaryDirectory() as work:
        for axis, corner in zip(axes, ["tt", "slow_hot", "fast_cold"]):
            params = os.path.join(bench_dir(run, "model", corner), "drumlo_model.params")
            vdd, temp = corner_supply(params)
            curves = model_sweep(params, vdd, temp, work)
            ends = band_ends(run, corner)
            for code, points in sorted(curves.items()):
                # the model gives no frequency where it finds no amplitude
                # balance inside its driven range
                live = [p for p in points if p[1] > 0]
                line, = axis.plot([p[0] for p in live], [p[1] for p in live],
                                  label=f"code {code}")
                bottom, top = ends[code]
                axis.plot([0.1, 1.1], [top, bottom], "o", color=line.get_color(),
                          markersize=4)
            axis.axhspan(59, 63, color="0.92", zorder=0)
            axis.set_title(corner)
            axis.set_ylim(54, 70)
            axis.set_xlabel("VTUNE (V)")
            axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("LO frequency (GHz)")
    axes[0].legend(fontsize=7)
    figure.suptitle("Model (lines) and extracted core at the band ends (dots)", fontsize=9)
    save(figure, "tuning.png")


# ==========================================================================
#  Pushing and ripple at mid-band
# ==========================================================================

def rows(values, name):
    found = [(row["where"], float(row["value"])) for row in values if row["row"] == name]
    if not found:
        fail(f"values.csv holds no {name}")
    return found


def pushing(values):
    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.2), sharey=True)
    for axis, (title, corner_row, sample_row) in zip(axes, [
            ("static pushing", "pushing", "pushing_mismatch"),
            ("20 mV at 1 GHz", "supply_ripple", "supply_ripple_mismatch")]):
        corners = dict(rows(values, corner_row))
        samples = [value for _, value in rows(values, sample_row)]
        names = [corner for corner in CORNERS if corner in corners]
        axis.bar(range(len(names)), [corners[name] for name in names],
                 color=[COLOURS[name] for name in names])
        axis.plot([len(names)] * len(samples), samples, "o", color="tab:purple",
                  markersize=4)
        axis.set_xticks(range(len(names) + 1))
        axis.set_xticklabels(names + ["tt\nsamples"], fontsize=7)
        axis.axhline(400, color="tab:red", linestyle="--", linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.grid(True, axis="y", linewidth=0.3)
    axes[0].set_ylabel("MHz/V at mid-band")
    save(figure, "pushing.png")


# ==========================================================================
#  LO swing across the band
# ==========================================================================

def lo_swing(values):
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    points = {}
    for where, value in rows(values, "lo_swing"):
        match = re.match(r"(\w+) fosc=([\d.eE+]+)", where)
        if not match:
            fail(f"lo_swing row at '{where}' names no frequency")
        points.setdefault(match.group(1), []).append((float(match.group(2)) / 1e9, value))
    for corner in CORNERS:
        if corner not in points:
            fail(f"values.csv holds no lo_swing at {corner}")
        data = sorted(points[corner])
        axis.plot([p[0] for p in data], [p[1] for p in data], "o-",
                  color=COLOURS[corner], label=corner)
    axis.axhline(400, color="tab:red", linestyle="--", linewidth=1)
    axis.set_xlabel("LO frequency (GHz)")
    axis.set_ylabel("LO swing (mV p-p differential)")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    save(figure, "lo_swing.png")


# ==========================================================================
#  Start-up and the divided clock
# ==========================================================================

def startup(run):
    times, values = read_record(os.path.join(bench_dir(run, "startup", "tt"),
                                             "startup_step.txt"))
    figure, axis = plt.subplots(figsize=(6.0, 2.8))
    axis.plot([t * 1e9 for t in times], values, linewidth=0.4, color="black")
    axis.set_xlabel("time (ns), EN rising at the start")
    axis.set_ylabel("tank P - N (V)")
    axis.grid(True, linewidth=0.3)
    save(figure, "startup.png")


def divout(run):
    folder = bench_dir(run, "top", "tt")
    lo_t, lo_v = read_record(os.path.join(folder, "lo.txt"))
    div_t, div_v = read_record(os.path.join(folder, "divout.txt"))
    start = 60e-9
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 3.6))
    window = [(t, v) for t, v in zip(lo_t, lo_v) if start <= t <= start + 0.1e-9]
    axes[0].plot([(t - start) * 1e12 for t, _ in window], [v for _, v in window],
                 color="black", linewidth=0.8)
    axes[0].set_xlabel(f"time after {start * 1e9:.0f} ns (ps)")
    axes[0].set_ylabel("LOP - LON (V)")
    window = [(t, v) for t, v in zip(div_t, div_v) if start <= t <= start + 20e-9]
    axes[1].plot([(t - start) * 1e9 for t, _ in window], [v for _, v in window],
                 color="black", linewidth=0.8)
    axes[1].set_xlabel(f"time after {start * 1e9:.0f} ns (ns)")
    axes[1].set_ylabel("DIVOUT (V)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, "divout.png")


# ==========================================================================
#  Characteristics table
# ==========================================================================

def specs():
    found = {}
    for name in ("drumlo.limits.toml", "drumlo.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as channel:
            for spec in tomllib.load(channel).get("spec", []):
                found[spec["name"]] = spec
    return found


def core_benches():
    with open(os.path.join(ROOT, "signoff", "parts", "benches.toml"), "rb") as channel:
        benches = tomllib.load(channel)["bench"]
    return {bench["name"] for bench in benches if bench.get("cell") == "core"}


def source(spec, on_core):
    bench = spec["figure"].split(".")[0]
    if spec["figure"].startswith("model.core_"):
        return "extracted core"
    if bench == "model":
        return "model against extracted core"
    if bench in ("logic", "flow"):
        return "logic"
    if bench == "phasenoise":
        return "extracted core, estimate"
    if bench == "top":
        return "extracted core, other blocks as transistors"
    return "extracted core" if bench in on_core else "transistors"


def number(value):
    return f"{value:.4g}"


def characteristics(values, label):
    table = specs()
    on_core = core_benches()
    lines = [
        ".. Generated by doc/plots.py from the sign-off run's spec/values.csv;",
        ".. do not edit.",
        "",
        f"The figures below come from {label}. Min and max are taken over the",
        "four corners (and each row's frequencies); typ is the tt value, at",
        "61 GHz where a row is read across the band. Mismatch rows give the",
        "eight fixed-seed samples at tt.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Limit",
        "     - Unit",
        "     - Source",
    ]
    order = []
    for row in values:
        if row["row"] not in order:
            order.append(row["row"])
    for name in order:
        spec = table.get(name)
        if spec is None:
            fail(f"values.csv row {name} is in no configuration")
        found = [(row["where"], float(row["value"])) for row in values if row["row"] == name]
        typical = [v for where, v in found if where == "tt" or where == "tt fosc=61000000000.0"]
        if not typical:
            typical = [v for where, v in found if where.startswith("tt")]
        limit = []
        if "min" in spec:
            limit.append(f"at least {spec['min']}")
        if "max" in spec:
            limit.append(f"at most {spec['max']}")
        if spec.get("stretch"):
            limit.append("stretch")
        lines += [
            f"   * - {name}",
            f"     - {number(min(v for _, v in found))}",
            f"     - {number(typical[0]) if typical else ''}",
            f"     - {number(max(v for _, v in found))}",
            f"     - {', '.join(limit) or 'recorded'}",
            f"     - {spec.get('unit', '')}",
            f"     - {source(spec, on_core)}",
        ]
    path = os.path.join(DOC, "characteristics.rst")
    with open(path, "w") as channel:
        channel.write("\n".join(lines) + "\n")
    print(f"wrote doc/characteristics.rst ({len(order)} rows)")


# ==========================================================================
#  Main
# ==========================================================================

def main():
    if len(sys.argv) != 3:
        fail("usage: python3 doc/plots.py RUN_FOLDER 'the run's name'")
    run, label = sys.argv[1], sys.argv[2]
    values = read_values(run)
    characteristics(values, label)
    tuning(run)
    pushing(values)
    lo_swing(values)
    startup(run)
    divout(run)


if __name__ == "__main__":
    main()
