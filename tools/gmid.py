#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gmid"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
RUN_TIMEOUT = 600  # s, a hung run fails rather than blocks
MAX_JOBS = 2  # ngspice processes allowed at once on the shared machine


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 27.0),
    "ss_cold": Corner("ss_cold", "ss", 0.0),
    "ff_hot": Corner("ff_hot", "ff", 70.0),
}


# DEVICES AND SWEEPS

MOS_POLARITY = {"nfet_01v8": 1.0, "pfet_01v8": -1.0}
RESISTOR = "res_high_po"
DEVICES = (*MOS_POLARITY, RESISTOR)

WIDTH = 5.0  # um
DIFFUSION = 0.29  # um, drain and source extension used for ad/as/pd/ps
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)
LOW_VDS_LENGTHS = (1.0, 4.0)
VDS = 0.9
LOW_VDS = 0.1
VGS_STOP = 1.8
VGS_STEP = 0.01
SUMMARY_LENGTHS = (1.0, 4.0, 8.0)
GM_ID_TARGETS = (20.0, 10.0)

# The model current is trusted down to this level for the weak-inversion fits.
CURRENT_FLOOR = 1e-15  # A
SLOPE_WINDOW = 5  # points in each ln(id) regression

RES_WIDTHS = (0.35, 1.0)  # um
RES_LENGTHS = (10.0, 20.0)  # um; the second length separates the heads from the body
RES_BIAS = 0.1  # V
TEMP_START, TEMP_STOP, TEMP_STEP = 0.0, 70.0, 1.0

MOS_QUANTITIES = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")
MOS_COLUMNS = (
    "vgs_V", "vds_V", "id_A", "gm_S", "gds_S", "gm_id_per_V", "id_per_square_A",
    "gm_gds", "cgg_F", "cgg_intrinsic_F", "ft_Hz", "vth_V",
)


# wrdata writes every value with an exponent, so a value cut short by a crash shows
NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d{2,3}", re.IGNORECASE)


class GmidError(Exception):
    pass


def device_name(device):
    return f"sky130_fd_pr__{device}"


def length_label(length):
    return f"{length:g}"


# DECKS

@dataclass
class MosTable:
    index: int
    length: float
    vds: float

    @property
    def stem(self):
        stem = f"L{length_label(self.length)}"
        if self.vds != VDS:
            stem += f"_vds{self.vds:g}"
        return stem


@dataclass
class Run:
    device: str
    corner: Corner
    step: float
    tables: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.device}_{self.corner.name}"

    @property
    def folder(self):
        return OUTPUT / "runs" / self.name


def mos_tables():
    biases = [(length, VDS) for length in LENGTHS] + [(length, LOW_VDS) for length in LOW_VDS_LENGTHS]
    return [MosTable(index, length, vds) for index, (length, vds) in enumerate(biases, start=1)]


def probe(table, device, quantity):
    return f"@m.x{table.index}.m{device_name(device)}[{quantity}]"


def mos_vectors(table, device):
    return [f"i(vd{table.index})"] + [probe(table, device, q) for q in MOS_QUANTITIES]


def deck_head(title, corner):
    return [
        title,
        f".lib {LIBRARY} {corner.process}",
        f".temp {corner.temp:g}",
    ]


def mos_deck(run):
    sign = MOS_POLARITY[run.device]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = deck_head(f"gm/ID sweep of {device_name(run.device)} at {run.corner.name}", run.corner)
    lines.append("vg g 0 0")
    for table in run.tables:
        lines.append(f"vd{table.index} d{table.index} 0 {sign * table.vds:g}")
        lines.append(
            f"x{table.index} d{table.index} g 0 0 {device_name(run.device)} "
            f"w={WIDTH:g} l={table.length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )

    saved = [v for table in run.tables for v in mos_vectors(table, run.device)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines.append("save " + " ".join(saved))
    lines.append(f"dc vg 0 {sign * VGS_STOP:g} {sign * run.step:g}")
    for table in run.tables:
        lines.append(f"wrdata table{table.index}.txt " + " ".join(mos_vectors(table, run.device)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_cases():
    return [(w, l) for w in RES_WIDTHS for l in RES_LENGTHS]


def resistor_deck(run):
    lines = deck_head(f"res_high_po resistance at {run.corner.name}", run.corner)
    names = []
    for index, (width, length) in enumerate(resistor_cases(), start=1):
        lines.append(f"vr{index} r{index} 0 {RES_BIAS:g}")
        lines.append(f"x{index} r{index} 0 0 {device_name(RESISTOR)} w={width:g} l={length:g}")
        names.append(f"i(vr{index})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines.append("save " + " ".join(names))
    lines.append(f"dc temp {TEMP_START:g} {TEMP_STOP:g} {TEMP_STEP:g}")
    lines.append("wrdata resistors.txt " + " ".join(names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING NGSPICE

def ngspice_version(ngspice):
    try:
        result = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GmidError(f"ngspice -v could not run: {error}")
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise GmidError("ngspice -v printed no version line")


def simulate(run, deck, ngspice):
    folder = run.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    # Same behaviour switches as the kit's own spinit
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    log = folder / "run.log"
    try:
        with log.open("w") as handle:
            result = subprocess.run(
                [ngspice, "-b", "deck.sp"], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT,
            )
    except subprocess.TimeoutExpired:
        raise GmidError(f"run {run.name}: ngspice did not finish in {RUN_TIMEOUT} s (log {log})")
    except OSError as error:
        raise GmidError(f"run {run.name}: ngspice could not start: {error}")

    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise GmidError(f"run {run.name}: ngspice exited with {result.returncode} (log {log})")
    check_log(text, run.name)
    return folder


def check_log(text, name):
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "fatal" in lowered or "aborted" in lowered:
            raise GmidError(f"run {name}: ngspice reported '{line.strip()}'")
    if "No. of Data Rows" not in text:
        raise GmidError(f"run {name}: ngspice log shows no completed analysis")


# PARSING

def read_wrdata(text, names, source):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"{source}: empty output")

    header = lines[0].split()
    if header[1:] != list(names):
        missing = [n for n in names if n not in header[1:]]
        detail = f"missing {', '.join(missing)}" if missing else f"got {' '.join(header)}"
        raise GmidError(f"{source}: unexpected header, {detail}")

    columns = {name: [] for name in ["scale", *names]}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise GmidError(f"{source}: line {number} has {len(fields)} fields, expected {len(names) + 1}")
        for name, text_value in zip(columns, fields):
            if not NUMBER.fullmatch(text_value):
                raise GmidError(f"{source}: line {number} has unparsable value '{text_value}'")
            value = float(text_value)
            if not math.isfinite(value):
                raise GmidError(f"{source}: line {number} has non-finite value '{text_value}'")
            columns[name].append(value)

    if not columns["scale"]:
        raise GmidError(f"{source}: no data rows")
    return columns


def check_grid(scale, start, stop, step, source):
    count = round(abs(stop - start) / step) + 1
    if len(scale) != count:
        raise GmidError(f"{source}: {len(scale)} sweep points, expected {count}")
    direction = 1.0 if stop >= start else -1.0
    for index, value in enumerate(scale):
        if abs(value - (start + direction * index * step)) > 1e-6 * max(1.0, abs(stop)):
            raise GmidError(f"{source}: sweep point {index} is {value:g}, off the grid")


def mos_rows(columns, table, device, source):
    sign = MOS_POLARITY[device]
    terminal = [abs(v) for v in columns[f"i(vd{table.index})"]]
    raw = {q: columns[probe(table, device, q)] for q in MOS_QUANTITIES}

    # A quantity that reads back as zero everywhere was not computed by the model.
    # The overlap capacitances are left out because a model can set them to zero.
    for quantity in ("id", "gm", "gds", "vth", "cgg"):
        if all(v == 0.0 for v in raw[quantity]):
            raise GmidError(f"{source}: {probe(table, device, quantity)} reads as zero at every point")

    vgs = [sign * v for v in columns["scale"]]
    current = [abs(v) for v in raw["id"]]
    if any(v <= 0.0 for v in current):
        raise GmidError(f"{source}: model drain current is zero or negative at some point")

    # The model current must be the drain terminal current wherever leakage is negligible
    for index, (model, measured) in enumerate(zip(current, terminal)):
        if model > 1e-7 and abs(model - measured) > 1e-2 * model:
            raise GmidError(
                f"{source}: model id {model:.4g} A and drain current {measured:.4g} A disagree "
                f"at vgs {vgs[index]:.3f} V"
            )

    gm = raw["gm"]
    check_gm(vgs, current, gm, source)

    squares = WIDTH / table.length
    rows = []
    for index in range(len(vgs)):
        cgg_intrinsic = raw["cgg"][index]
        cgg = cgg_intrinsic + raw["cgso"][index] + raw["cgdo"][index] + raw["cgbo"][index]
        if cgg <= 0.0:
            raise GmidError(f"{source}: gate capacitance {cgg:g} F at vgs {vgs[index]:.3f} V")
        rows.append({
            "vgs_V": vgs[index],
            "vds_V": table.vds,
            "id_A": current[index],
            "gm_S": gm[index],
            "gds_S": raw["gds"][index],
            "gm_id_per_V": gm[index] / current[index],
            "id_per_square_A": current[index] / squares,
            "gm_gds": gm[index] / raw["gds"][index] if raw["gds"][index] > 0 else math.inf,
            "cgg_F": cgg,
            "cgg_intrinsic_F": cgg_intrinsic,
            "ft_Hz": gm[index] / (2 * math.pi * cgg),
            "vth_V": abs(raw["vth"][index]),
        })
    return rows


def check_gm(vgs, current, gm, source):
    """The model gm must match the slope of the model current."""
    for index in range(1, len(vgs) - 1):
        if current[index] < 1e-9:
            continue
        slope = (current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1])
        if abs(slope - gm[index]) > 0.1 * abs(slope):
            raise GmidError(
                f"{source}: model gm {gm[index]:.4g} S differs from the current's slope "
                f"{slope:.4g} S at vgs {vgs[index]:.3f} V"
            )


def resistor_results(columns, source):
    results = []
    for index, (width, length) in enumerate(resistor_cases(), start=1):
        current = columns[f"i(vr{index})"]
        if any(v == 0.0 for v in current):
            raise GmidError(f"{source}: zero current through resistor x{index}")
        resistance = [RES_BIAS / abs(v) for v in current]
        results.append({"width": width, "length": length, "resistance": resistance})
    return results


# ANALYSIS

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def regression_slope(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    return sxy / sxx


def slope_factor(vgs, current, temp_c, window=SLOPE_WINDOW, floor=CURRENT_FLOOR):
    """n from the steepest weak-inversion slope of ln(id) against vgs."""
    steepest = None
    for start in range(len(vgs) - window + 1):
        span = slice(start, start + window)
        if min(current[span]) <= floor:
            continue
        slope = regression_slope(vgs[span], [math.log(i) for i in current[span]])
        if steepest is None or slope > steepest:
            steepest = slope
    if steepest is None or steepest <= 0.0:
        raise GmidError("no weak-inversion region above the current floor")
    return 1.0 / (steepest * thermal_voltage(temp_c))


def peak_index(gm_id, current, floor=CURRENT_FLOOR):
    candidates = [i for i, value in enumerate(current) if value > floor]
    if not candidates:
        raise GmidError("no point above the current floor")
    return max(candidates, key=lambda i: gm_id[i])


def current_at_gm_id(gm_id, current, target, floor=CURRENT_FLOOR):
    """Current at a gm/id on the strong-inversion side of the peak, or None if never reached."""
    peak = peak_index(gm_id, current, floor)
    if gm_id[peak] < target:
        return None
    for index in range(peak + 1, len(gm_id)):
        if gm_id[index] <= target:
            upper, lower = gm_id[index - 1], gm_id[index]
            fraction = (upper - target) / (upper - lower) if upper != lower else 0.0
            log_current = math.log(current[index - 1]) + fraction * (
                math.log(current[index]) - math.log(current[index - 1])
            )
            return math.exp(log_current)
    return None


def threshold(vgs, vth):
    """The model vth where the sweep crosses it."""
    for index in range(1, len(vgs)):
        below = vgs[index - 1] - vth[index - 1]
        above = vgs[index] - vth[index]
        if below <= 0.0 < above:
            fraction = -below / (above - below)
            return vth[index - 1] + fraction * (vth[index] - vth[index - 1])
    raise GmidError("the sweep never crosses the model threshold")


def mos_summary(rows, temp_c):
    vgs = [r["vgs_V"] for r in rows]
    current = [r["id_A"] for r in rows]
    gm_id = [r["gm_id_per_V"] for r in rows]
    squares = rows[0]["id_A"] / rows[0]["id_per_square_A"]

    def per_square_at(target):
        value = current_at_gm_id(gm_id, current, target)
        return None if value is None else value / squares

    maximum = gm_id[peak_index(gm_id, current)]
    half = per_square_at(0.5 * maximum)
    return {
        "vth": threshold(vgs, [r["vth_V"] for r in rows]),
        "n": slope_factor(vgs, current, temp_c),
        "gm_id_max": maximum,
        "i_half": half,
        "i_spec": None if half is None else half / 2,
        "targets": {target: per_square_at(target) for target in GM_ID_TARGETS},
    }


def quadratic_coefficients(temps, values, centre):
    """tc1 and tc2 about centre from the values at the sweep ends and at centre."""
    lookup = dict(zip(temps, values))
    low, high = temps[0], temps[-1]
    if centre not in lookup:
        raise GmidError(f"temperature sweep has no point at {centre:g} C")
    reference = lookup[centre]
    a, b = low - centre, high - centre
    ra, rb = lookup[low] / reference - 1.0, lookup[high] / reference - 1.0
    tc2 = (ra / a - rb / b) / (a - b)
    tc1 = ra / a - tc2 * a
    return tc1, tc2


def resistor_summary(results, temps, corner):
    by_case = {(r["width"], r["length"]): r["resistance"] for r in results}
    short, long = RES_LENGTHS
    figures = []
    for width in RES_WIDTHS:
        resistance = dict(zip(temps, by_case[(width, short)]))
        longer = dict(zip(temps, by_case[(width, long)]))
        if corner.temp not in resistance or 27.0 not in resistance:
            raise GmidError(f"temperature sweep lacks {corner.temp:g} C or 27 C")
        at_corner = resistance[corner.temp]
        body_sheet = (longer[corner.temp] - at_corner) * width / (long - short)
        tc1, tc2 = quadratic_coefficients(temps, by_case[(width, short)], 27.0)
        figures.append({
            "width": width,
            "r": at_corner,
            "sheet": at_corner * width / short,
            "body_sheet": body_sheet,
            "heads": at_corner - body_sheet * short / width,
            "r_cold": resistance[temps[0]],
            "r_hot": resistance[temps[-1]],
            "tc1": tc1,
            "tc2": tc2,
        })
    return figures


# OUTPUT

def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=MOS_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: f"{row[k]:.6e}" for k in MOS_COLUMNS})


def write_resistor_csv(path, temps, results):
    names = [f"r_w{r['width']:g}_l{r['length']:g}_ohm" for r in results]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_C", *names])
        for index, temp in enumerate(temps):
            writer.writerow([f"{temp:g}"] + [f"{r['resistance'][index]:.6e}" for r in results])


def nanoamps(value):
    if value is None:
        return "-"
    return f"{value * 1e9:#.4g}".rstrip(".")


def format_summary(version, mos, resistors, command, step):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f"gm/ID summary generated by tools/gmid.py ({command}) with {version}, {stamp}",
        "Corners: tt models at 27 C, ss models at 0 C (ss_cold), ff models at 70 C (ff_hot).",
        "The supply does not enter these runs because every bias is fixed.",
        "",
    ]

    if mos:
        lines += [
            f"MOS at W = {WIDTH:g} um, |VDS| = {VDS:g} V, VBS = 0, |VGS| from 0 to {VGS_STOP:g} V at every corner,",
            "magnitudes for PMOS. vth is the model threshold where |VGS| crosses it. n is from the steepest",
            f"{(SLOPE_WINDOW - 1) * step * 1e3:g} mV fit of ln(id) against VGS (kappa = 1/n). I_half is the current per square",
            "(W/L = 1) at half the peak gm/id. In the EKV model that point is IC = 2, so I_spec = I_half/2.",
            "I@20/V and I@10/V are taken where gm/id first falls to that value above the peak. A dash means",
            "the sweep never reaches it. Currents in nA per square.",
            "",
            f"{'device':<10} {'corner':<8} {'L/um':>5} {'vth/V':>7} {'n':>6} {'kappa':>6} "
            f"{'gm/id max':>9} {'I_half':>8} {'I_spec':>8} {'I@20/V':>8} {'I@10/V':>8}",
        ]
        for (device, corner, length), figures in mos:
            lines.append(
                f"{device:<10} {corner:<8} {length:>5g} {figures['vth']:>7.3f} {figures['n']:>6.3f} "
                f"{1 / figures['n']:>6.3f} {figures['gm_id_max']:>9.2f} {nanoamps(figures['i_half']):>8} "
                f"{nanoamps(figures['i_spec']):>8} {nanoamps(figures['targets'][20.0]):>8} "
                f"{nanoamps(figures['targets'][10.0]):>8}"
            )
        lines.append("")

    if resistors:
        short, long = RES_LENGTHS
        lines += [
            f"res_high_po at l = {short:g} um, {RES_BIAS:g} V across it. R/sq is R*w/l per drawn square, heads included.",
            f"The body sheet comes from the difference to l = {long:g} um, and the heads are the rest of R.",
            "tc1 and tc2 fit R(T) = R(27 C)*(1 + tc1*(T-27) + tc2*(T-27)^2) through 0, 27 and 70 C.",
            "",
            f"{'corner':<8} {'T/C':>4} {'w/um':>5} {'R/kohm':>8} {'R/sq':>7} {'body/sq':>8} {'heads':>7} "
            f"{'R(0C)':>8} {'R(70C)':>8} {'tc1/ppm':>8} {'tc2/ppm':>8}",
        ]
        for corner, figures in resistors:
            for item in figures:
                lines.append(
                    f"{corner.name:<8} {corner.temp:>4g} {item['width']:>5g} {item['r'] / 1e3:>8.3f} "
                    f"{item['sheet']:>7.1f} {item['body_sheet']:>8.1f} {item['heads']:>7.0f} "
                    f"{item['r_cold'] / 1e3:>8.3f} {item['r_hot'] / 1e3:>8.3f} "
                    f"{item['tc1'] * 1e6:>8.1f} {item['tc2'] * 1e6:>8.3f}"
                )
        lines.append("")
    return "\n".join(lines)


# RUNS

def finish_mos(run, folder):
    corner = run.corner
    summaries = []
    for table in run.tables:
        source = f"run {run.name}, table {table.stem}"
        path = folder / f"table{table.index}.txt"
        if not path.exists():
            raise GmidError(f"{source}: ngspice wrote no {path.name}")
        columns = read_wrdata(path.read_text(), mos_vectors(table, run.device), source)
        sign = MOS_POLARITY[run.device]
        check_grid(columns["scale"], 0.0, sign * VGS_STOP, run.step, source)
        rows = mos_rows(columns, table, run.device, source)
        write_csv(OUTPUT / f"{run.device}_{corner.name}_{table.stem}.csv", rows)
        if table.vds == VDS and table.length in SUMMARY_LENGTHS:
            try:
                figures = mos_summary(rows, corner.temp)
            except GmidError as error:
                raise GmidError(f"{source}: {error}")
            summaries.append(((run.device, corner.name, table.length), figures))
    return summaries


def finish_resistor(run, folder):
    source = f"run {run.name}"
    path = folder / "resistors.txt"
    if not path.exists():
        raise GmidError(f"{source}: ngspice wrote no {path.name}")
    names = [f"i(vr{i})" for i in range(1, len(resistor_cases()) + 1)]
    columns = read_wrdata(path.read_text(), names, source)
    check_grid(columns["scale"], TEMP_START, TEMP_STOP, TEMP_STEP, source)
    temps = [round(t, 6) for t in columns["scale"]]
    results = resistor_results(columns, source)
    write_resistor_csv(OUTPUT / f"{RESISTOR}_{run.corner.name}.csv", temps, results)
    try:
        return resistor_summary(results, temps, run.corner)
    except GmidError as error:
        raise GmidError(f"{source}: {error}")


def execute(run, ngspice):
    if run.device == RESISTOR:
        folder = simulate(run, resistor_deck(run), ngspice)
        return finish_resistor(run, folder)
    folder = simulate(run, mos_deck(run), ngspice)
    return finish_mos(run, folder)


def outputs_of(run):
    if run.device == RESISTOR:
        return [OUTPUT / f"{RESISTOR}_{run.corner.name}.csv"]
    return [OUTPUT / f"{run.device}_{run.corner.name}_{t.stem}.csv" for t in run.tables]


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Sweep the SKY130 devices in ngspice and write gm/ID tables to build/gmid.",
    )
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to run (repeatable, default all)")
    parser.add_argument("--device", action="append", choices=list(DEVICES),
                        help="device to run (repeatable, default all)")
    parser.add_argument("-j", dest="jobs", type=int, default=2,
                        help=f"ngspice processes at once (1 to {MAX_JOBS}, default 2)")
    parser.add_argument("--step", type=float, default=VGS_STEP,
                        help=f"VGS step in V (default {VGS_STEP:g})")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"-j must be between 1 and {MAX_JOBS}")
    if not 0.001 <= arguments.step <= 0.05:
        parser.error("--step must be between 0.001 and 0.05 V")
    if abs(VGS_STOP / arguments.step - round(VGS_STOP / arguments.step)) > 1e-9:
        parser.error(f"--step must divide {VGS_STOP:g} V")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    corners = [CORNERS[c] for c in dict.fromkeys(arguments.corner or CORNERS)]
    devices = list(dict.fromkeys(arguments.device or DEVICES))
    command = " ".join(["tools/gmid.py", *(sys.argv[1:] if argv is None else argv)])

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        print("gmid: ngspice is not on PATH, no run was made", file=sys.stderr)
        return 1
    if not pathlib.Path(LIBRARY).is_file():
        print(f"gmid: model library {LIBRARY} is missing, no run was made", file=sys.stderr)
        return 1

    runs = []
    for corner in corners:
        for device in devices:
            run = Run(device, corner, arguments.step)
            if device != RESISTOR:
                run.tables = mos_tables()
            runs.append(run)

    # Stale results must not survive a failed run
    OUTPUT.mkdir(parents=True, exist_ok=True)
    summary_path = OUTPUT / "summary.txt"
    summary_path.unlink(missing_ok=True)
    for run in runs:
        for path in outputs_of(run):
            path.unlink(missing_ok=True)

    try:
        version = ngspice_version(ngspice)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(execute, run, ngspice): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                results[run.name] = future.result()
            except GmidError as error:
                failures.append(str(error))
            except Exception as error:  # an unexpected crash still names its run
                failures.append(f"run {run.name}: {type(error).__name__}: {error}")

    if failures:
        for failure in sorted(failures):
            print(f"gmid: {failure}", file=sys.stderr)
        print(f"gmid: {len(failures)} of {len(runs)} runs failed, no summary written", file=sys.stderr)
        return 1

    mos, resistors = [], []
    for run in runs:
        if run.device == RESISTOR:
            resistors.append((run.corner, results[run.name]))
        else:
            mos += results[run.name]
    text = format_summary(version, mos, resistors, command, arguments.step)
    summary_path.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
