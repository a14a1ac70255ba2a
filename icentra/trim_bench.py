import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from icentra.deck import DeckError, replace_lines
from icentra.extract import position
from icentra.geometry import CENTRE_PX, VB_FIRST_V, VB_LAST_V
from icentra.post import NUMBER
from icentra.trim import CODE_NEUTRAL, TrimResult, search

DECK = Path("benches/uniform.sp")
CELL_INCLUDES = ("cells/centroid.spice", "benches/centroid_wires.spice")

# Schematic files of a run outside signoff, the core's children included
SCHEMATIC_CELLS = ("bias", "tia", "core", "pair", "ladder", "summer", "trim_dac", "buffer")

# The bias's input diode, fed by the bench's 1 uA. Its voltage moves by exactly its own
# threshold draw (3.50 mV on seed 2 at all three corners, within 0.04 %), and a net is
# used because every drawn block is extracted flat with renumbered devices.
PROBE = "v(ibias)"

# SPOT
# Pixels 8 and 9 alone at 10 nA each, centred on the array like uniform light
CENTRED_LIGHT_A = 10e-9

TRIM_LIGHT_A = 10e-9
HELD_LIGHTS = (("1n", 1e-9), ("10n", 10e-9), ("100n", 100e-9))

# One draw gives one diode voltage within the solver's tolerance (7 uV at reltol 1e-5), and
# another draw moves it by millivolts. The floor keeps a draw near zero from failing on the
# solver's tolerance alone.
REPEAT_MV = 0.02
SHIFT_TOLERANCE = 0.01
SHIFT_FLOOR_MV = 0.03

TYPICAL_TEMP = "27"
TYPICAL_VDD = "1.8"

KIT_COMBINED = "sky130A/libs.tech/combined"
DEFAULT_PDK_ROOT = "/opt/pdk"



class BenchError(Exception):
    pass


# HEADERS

INCLUDE = r'^\.include\s+"?\S*{}"?\s*$'

TYPICAL_RULES = (
    ("FET parameters", INCLUDE.format(r"/continuous/parameters_fet_(\w+)\.spice"), "tt"),
    ("resistor parameters", INCLUDE.format(r"/continuous/parameters_res_(\w+)\.spice"), "nom"),
    ("capacitor parameters", INCLUDE.format(r"/continuous/parameters_cap_(\w+)\.spice"), "nom"),
    ("corner models", INCLUDE.format(r"/corners/(\w+)\.spice"), "tt"),
    ("corner cells", INCLUDE.format(r"/corners/(\w+)/specialized_cells\.spice"), "tt"),
    ("resistor and capacitor corner", INCLUDE.format(r"/rescap/(res_[a-z]+__cap_[a-z]+)\.spice"),
     "res_typical__cap_typical"),
    ("linear resistor and capacitor corner", INCLUDE.format(r"/rescap/(res_[a-z]+__cap_[a-z]+)__lin\.spice"),
     "res_typical__cap_typical"),
    ("temperature", r"^\.temp\s+(\S+)\s*$", TYPICAL_TEMP),
    ("supply", r"^\.param\s+vdd\s*=\s*(\S+)\s*$", TYPICAL_VDD),
)

MISMATCH_RULE = ("mismatch switch", r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", "0")


def _replace_once(lines: list[str], rule: tuple[str, str, str]) -> None:
    name, pattern, value = rule
    regex = re.compile(pattern, re.IGNORECASE)
    hits = [index for index, line in enumerate(lines) if regex.match(line)]
    if len(hits) != 1:
        found = "no line" if not hits else f"{len(hits)} lines"
        raise BenchError(f"header has {found} for the {name} (pattern {pattern})")
    line = lines[hits[0]]
    match = regex.match(line)
    lines[hits[0]] = line[:match.start(1)] + value + line[match.end(1):]


def typical_header(header: str) -> str:
    """The corner's header moved to the typical models, 27 C and 1.8 V, seed and switches kept."""
    lines = header.splitlines()
    for rule in TYPICAL_RULES:
        _replace_once(lines, rule)
    if lines and lines[0].startswith("*"):
        lines[0] += f" moved to tt, {TYPICAL_TEMP} C, {TYPICAL_VDD} V"
    return "\n".join(lines) + "\n"


def mismatch_enabled(header: str) -> bool:
    regex = re.compile(MISMATCH_RULE[1], re.IGNORECASE)
    values = [match.group(1) for match in map(regex.match, header.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"header has {len(values)} MC_MM_SWITCH lines, one is needed")
    try:
        return float(values[0]) != 0
    except ValueError:
        raise BenchError(f"MC_MM_SWITCH={values[0]} is not a number") from None


def without_mismatch(header: str) -> str:
    lines = header.splitlines()
    _replace_once(lines, MISMATCH_RULE)
    return "\n".join(lines) + "\n"


def kit_header(pdk_root: Path, seed: int) -> str:
    """Typical header with mismatch, in the form that signoff writes."""
    combined = pdk_root / KIT_COMBINED
    files = [
        "continuous/parameters_fet_tt.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/tt.spice",
        "corners/tt/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise BenchError(f"PDK model files not found under {combined}: {', '.join(missing)}")

    lines = [
        f"* tt sample {seed}",
        ".param MC_MM_SWITCH=1",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".option seed={seed}", f".temp {TYPICAL_TEMP}", f".param vdd={TYPICAL_VDD}"]
    return "\n".join(lines) + "\n"


# DECK

def render_deck(template: str, root: Path, header: Path, netlist: Path, iph: float, code: int,
                spot: bool = False) -> str:
    substitutions = [
        (r"^\.include\s+header\.spice\s*$", f'.include "{header.resolve()}"'),
        (r"^\.include\s+netlist\.spice\s*$", f'.include "{netlist.resolve()}"'),
        (r"^\.param\s+iph=\S+\s+code=\S+\s+spot=\S+\s+vb_first_v=\S+\s+vb_last_v=\S+\s*$",
         f".param iph={iph:.6g} code={code} spot={int(spot)} vb_first_v={VB_FIRST_V} vb_last_v={VB_LAST_V}"),
        (r"^let\s+vdiode\s*=.*$", f"let vdiode = {PROBE}"),
    ]
    for cell in CELL_INCLUDES:
        substitutions.append((rf"^\.include\s+{re.escape(cell)}\s*$", f'.include "{(root / cell).resolve()}"'))

    try:
        return replace_lines(template, [(pattern, [line]) for pattern, line in substitutions], DECK)
    except DeckError as error:
        raise BenchError(str(error)) from None


# NGSPICE

# The tester and the microcontroller read out, so every offset but untrimmed_vc_px is taken there.
@dataclass(frozen=True)
class Point:
    vc: float
    out: float
    vb_first: float
    vb_last: float
    vdiode: float

    @property
    def offset_px(self) -> float:
        return position(self.out, self.vb_first, self.vb_last) - CENTRE_PX

    @property
    def offset_vc_px(self) -> float:
        return position(self.vc, self.vb_first, self.vb_last) - CENTRE_PX


ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted", re.IGNORECASE)


def parse_ngspice_log(text: str, source: str) -> Point:
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise BenchError(f"{source}: ngspice reported '{line.strip()}'")

    values = {}
    for name in ("vc", "out", "vb_first", "vb_last", "vdiode"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{source}: no '{name} = ...' line, the run did not finish")
        if len(found) > 1:
            raise BenchError(f"{source}: {len(found)} '{name} = ...' lines, one is expected")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise BenchError(f"{source}: {name} = {found[0]} is not a finite number")
        values[name] = float(found[0])
    return Point(**values)


def run_ngspice(folder: Path, name: str, deck: str) -> Point:
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        with log_path.open("w") as log:
            completed = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    if completed.returncode != 0:
        raise BenchError(f"{log_path}: ngspice exited with status {completed.returncode}")
    return parse_ngspice_log(log_path.read_text(errors="replace"), str(log_path))


# BENCH

def _same_draw(points: list[Point], half: str) -> float:
    draws = [point.vdiode for point in points]
    if 1e3 * (max(draws) - min(draws)) > REPEAT_MV:
        raise BenchError(f"{half} half: {PROBE} differs between runs of one header ({sorted(draws)}), "
                         "the mismatch draw is not repeatable")
    return points[0].vdiode


def run_bench(root: Path, folder: Path, header_path: Path, netlist_path: Path) -> tuple[list[tuple[str, str]], str]:
    """Runs every simulation and returns the figures with a failure message, empty when none."""
    for label, path in (("header", header_path), ("netlist", netlist_path), ("deck", root / DECK),
                        *((cell, root / cell) for cell in CELL_INCLUDES)):
        if not path.is_file():
            raise BenchError(f"{label} file {path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)

    template = (root / DECK).read_text()
    corner_text = header_path.read_text()
    mismatch = mismatch_enabled(corner_text)

    typical_path = folder / "typical_header.spice"
    typical_path.write_text(typical_header(corner_text))

    def simulate(name: str, header: Path, iph: float, code: int, spot: bool = False) -> Point:
        deck = render_deck(template, root, header, netlist_path, iph, code, spot)
        return run_ngspice(folder, name, deck)

    # TYPICAL HALF
    typical_points: dict[int, Point] = {}

    def measure(code: int) -> float:
        point = simulate(f"typical_code{code:02d}", typical_path, TRIM_LIGHT_A, code)
        typical_points[code] = point
        return point.offset_px

    result: TrimResult = search(measure)
    typical_draw = _same_draw(list(typical_points.values()), "typical")

    # CORNER HALF
    held = [(label, simulate(f"corner_{label}_code{result.code:02d}", header_path, iph, result.code))
            for label, iph in HELD_LIGHTS]
    centred = simulate(f"corner_centred_code{result.code:02d}", header_path, CENTRED_LIGHT_A, result.code,
                       spot=True)
    corner_draw = _same_draw([point for _, point in held] + [centred], "corner")

    # MISMATCH SHIFT
    shift_typical_mv = shift_corner_mv = 0.0
    if mismatch:
        typical_off = folder / "typical_nomm_header.spice"
        typical_off.write_text(without_mismatch(typical_path.read_text()))
        corner_off = folder / "corner_nomm_header.spice"
        corner_off.write_text(without_mismatch(corner_text))
        typical_base = simulate(f"typical_nomm_code{CODE_NEUTRAL:02d}", typical_off, TRIM_LIGHT_A, CODE_NEUTRAL)
        corner_base = simulate(f"corner_nomm_code{result.code:02d}", corner_off, TRIM_LIGHT_A, result.code)
        shift_typical_mv = 1e3 * (typical_draw - typical_base.vdiode)
        shift_corner_mv = 1e3 * (corner_draw - corner_base.vdiode)

    figures = [
        ("untrimmed_px", f"{result.measurements[CODE_NEUTRAL]:.6f}"),
        ("untrimmed_vc_px", f"{typical_points[CODE_NEUTRAL].offset_vc_px:.6f}"),
        ("residual_px", f"{result.residual:.6f}"),
        ("code", str(result.code)),
    ]
    figures += [("held_px", f"{point.offset_px:.6f}") for _, point in held]
    figures += [(f"held_{label}_px", f"{point.offset_px:.6f}") for label, point in held]
    figures.append(("centred_px", f"{centred.offset_px:.6f}"))
    figures += [
        ("mismatch_shift_typical_mv", f"{shift_typical_mv:.6f}"),
        ("mismatch_shift_corner_mv", f"{shift_corner_mv:.6f}"),
        ("trim_runs", str(len(result.measurements))),
    ]

    failure = ""
    allowed = max(SHIFT_TOLERANCE * max(abs(shift_typical_mv), abs(shift_corner_mv)), SHIFT_FLOOR_MV)
    if abs(shift_typical_mv - shift_corner_mv) > allowed:
        failure = (f"the mismatch draw differs between the halves: {PROBE} shifts "
                   f"{shift_typical_mv:.6f} mV on the typical models and {shift_corner_mv:.6f} mV at the corner")
    return figures, failure


# ENTRY

def _signoff_paths() -> tuple[Path, Path, Path]:
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run under signoff or give --seed N --corner tt")
        values[name] = Path(value)
    return values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]


def _standalone_paths(root: Path, seed: int) -> tuple[Path, Path, Path]:
    folder = root / "build" / "trim" / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)

    header = folder / "header.spice"
    header.write_text(kit_header(Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT)), seed))

    parts = [f"* Generated by python3 -m icentra.trim_bench from cells/ for seed {seed}\n"]
    for cell in SCHEMATIC_CELLS:
        path = root / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"cell file {path} does not exist")
        parts.append(f"\n* {cell}\n{path.read_text()}")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(parts))
    return folder, header, netlist


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m icentra.trim_bench")
    parser.add_argument("--seed", type=int, help="mismatch sample to build outside signoff")
    parser.add_argument("--corner", choices=["tt"], help="corner of the standalone run")
    args = parser.parse_args(argv)
    if (args.seed is None) != (args.corner is None):
        parser.error("--seed and --corner go together")

    root = Path.cwd()
    try:
        if args.seed is None:
            folder, header, netlist = _signoff_paths()
        else:
            folder, header, netlist = _standalone_paths(root, args.seed)
        figures, failure = run_bench(root, folder, header, netlist)
    except BenchError as error:
        print(f"icentra.trim_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")

    if args.seed is not None:
        values = dict(figures)
        (folder / "trim.txt").write_text(
            f"# Generated by python3 -m icentra.trim_bench --seed {args.seed} --corner {args.corner}\n"
            f"code = {values['code']}\nresidual_px = {values['residual_px']}\n")

    if failure:
        print(f"icentra.trim_bench: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
