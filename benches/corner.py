"""Kit header for one corner of the locked limits, for block benches and sweeps."""
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hoist_therm.limits.toml"
CONFIG = ROOT / "signoff" / "hoist_therm.toml"
RESCAP = {("nom", "nom"): "res_typical__cap_typical"}
RESCAP.update({(res, cap): f"res_{res}__cap_{cap}" for res in ("high", "low") for cap in ("high", "low")})
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(Exception):
    pass


def corner(name, limits=LIMITS):
    corners = {entry["name"]: entry for entry in tomllib.loads(limits.read_text())["corner"]}
    if name not in corners:
        raise CornerError(f"no corner {name} in {limits.name}; there are {', '.join(corners)}")
    return corners[name]


def spice_options(config=CONFIG):
    return tomllib.loads(config.read_text())["spice"]["options"]


def header(entry, kit, vdd=None, temp=None, res=None, cap=None, mismatch=0, options="", process=None):
    """The same model set and parameters that sign-off writes for a run.

    process replaces the corner's own, for the kit's skewed corners that the
    limits do not list.
    """
    process = process or entry["process"]
    if process not in PROCESSES:
        raise CornerError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    vdd = entry["vdd"] if vdd is None else vdd
    temp = entry["temp"] if temp is None else temp
    res = res or entry.get("res", "nom")
    cap = cap or entry.get("cap", "nom")
    for name, value in (("res", res), ("cap", cap)):
        if value not in ("nom", "high", "low"):
            raise CornerError(f"{name} corner {value!r} is not nom, high or low")
    if (res, cap) not in RESCAP:
        raise CornerError(f"the kit has no resistor and capacitor set for res {res} with cap {cap}")
    combined = Path(kit) / "libs.tech" / "combined"
    rescap = RESCAP[res, cap]
    lines = [
        f"* corner {entry['name']}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}, mismatch {mismatch}",
        f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
    ]
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines += [
        f".param corner_vdd={vdd} corner_temp={temp} corner_mismatch={mismatch}",
        ".csparam corner_vdd={corner_vdd}",
        ".csparam corner_temp={corner_temp}",
        ".csparam corner_mismatch={corner_mismatch}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=("nom", "high", "low"))
    parser.add_argument("--cap", choices=("nom", "high", "low"))
    parser.add_argument("--mismatch", type=int, choices=(0, 1), default=0)
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)
    kit = args.kit or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    try:
        text = header(corner(args.corner), kit, args.vdd, args.temp, args.res, args.cap,
                      args.mismatch, spice_options())
    except (CornerError, KeyError, OSError) as failure:
        print(f"corner.py: {failure}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
