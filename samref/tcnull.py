"""Sweeps the R2 length and finds where VREF has its lowest box TC."""

import argparse
import concurrent.futures
import importlib.util
import csv
import os
import pathlib
import subprocess
import sys

from samref.measure import box_tc_ppm, interpolate, read_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = importlib.util.spec_from_file_location("samref_res", ROOT / "spice" / "samref_res.py")
RESISTORS = importlib.util.module_from_spec(GENERATOR)
GENERATOR.loader.exec_module(RESISTORS)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
LEAVES = ["pnp", "mirror", "ota_pair", "ota_load", "bias", "trim", "startup", "wires"]


def run_point(work, r2_units, tune_l, shunt_l):
    folder = work / f"r2_{r2_units}_{tune_l:g}_{shunt_l:g}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    text = "".join((ROOT / "spice" / f"samref_{leaf}.spice").read_text() for leaf in LEAVES)
    resistor = subprocess.run(
        [sys.executable, str(ROOT / "spice" / "samref_res.py"),
         "--r2-units", str(r2_units), "--r2-tune-l", str(tune_l),
         "--shunt-l", str(shunt_l)],
        check=True, capture_output=True, text=True).stdout
    cells.write_text(text + resistor)

    deck = (ROOT / "benches" / "tc_sweep.sp.in").read_text()
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    for key, value in {"@LIB@": library, "@CELLS@": cells, "@ROOT@": ROOT,
                       "@OUT@": folder / "vref.txt"}.items():
        deck = deck.replace(key, str(value))
    (folder / "run.sp").write_text(deck)
    # Same ngspice settings as the sign-off runs, whose convergence they change
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}")
    temps, (vref,) = read_columns(folder / "vref.txt", 1)
    return {"r2_units": r2_units, "tune_l_um": tune_l, "shunt_l_um": shunt_l,
            "vref_27c_v": interpolate(temps, vref, 27.0),
            "tc_ppm": box_tc_ppm(temps, vref)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--units", type=int, nargs="+", default=list(range(48, 57)))
    parser.add_argument("--tune-l", type=float, nargs="+", default=[RESISTORS.DEFAULTS["r2_tune_l"]])
    parser.add_argument("--shunt-l", type=float, nargs="+", default=[RESISTORS.DEFAULTS["shunt_l"]])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default="build/tcnull")
    parser.add_argument("--output", default="build/tcnull/tcnull.csv")
    args = parser.parse_args(argv)

    work = pathlib.Path(args.work).resolve()
    points = [(units, tune, shunt) for units in args.units for tune in args.tune_l
              for shunt in args.shunt_l]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda point: run_point(work, *point), points))

    best = min(rows, key=lambda row: row["tc_ppm"])
    with open(args.output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        mark = "  <- null" if row is best else ""
        print(f"R2 {row['r2_units']:3d} units + {row['tune_l_um']:5.2f} um, shunt {row['shunt_l_um']:g} um: "
              f"VREF {row['vref_27c_v']:.4f} V, box TC {row['tc_ppm']:6.1f} ppm/C{mark}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
