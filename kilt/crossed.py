# ==============================================================================
# crossed.py              Block benches at the crossed corners
# ==============================================================================
import argparse
import pathlib
import subprocess
import sys
import time
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LIMITS = "signoff/lane.limits.toml"
LANE   = "signoff/lane.toml"

# The shortest bench of each block. The lane, model, window and mismatch
# benches are left out, because each takes tens of CPU minutes a corner.
BENCHES = ["serialiser", "mux_match", "predriver", "hbridge", "coil_bias",
           "comparator_tran", "comparator_startup", "deskew", "retime"]

PASSIVES = ("res", "cap", "hbt", "params")


# ------------------------------------------------------------------------------
# Crossings of the locked corners
# ------------------------------------------------------------------------------
# The locked slow corner is hot and the fast one cold, and each ties its
# passives (kit corners and top-metal sheet resistances) to its transistors.
# The crossings keep one locked corner and take a condition from the other.

def crossings(corners):
    by_name = {corner["name"]: corner for corner in corners}
    for name in ("slow", "fast"):
        if name not in by_name:
            raise ValueError(f"no {name} corner in the locked corners")
    slow, fast = by_name["slow"], by_name["fast"]
    for corner in (slow, fast):
        missing = [key for key in ("process", "vdd", "temp") + PASSIVES if key not in corner]
        if missing:
            raise ValueError(f"corner {corner['name']} lacks {', '.join(missing)}")

    def crossed(base, name, **changes):
        corner = dict(base, name=name)
        corner.update(changes)
        return corner

    return [
        crossed(slow, "slow_cold", temp=fast["temp"]),
        crossed(fast, "fast_hot", temp=slow["temp"], vdd=slow["vdd"]),
        crossed(slow, "ss_bcs", **{key: fast[key] for key in PASSIVES}),
        crossed(fast, "ff_wcs", **{key: slow[key] for key in PASSIVES}),
    ]


def value(item):
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return repr(item)


def configuration(corners):
    lines = [f'include = "{LANE}"']
    for corner in corners:
        lines += ["", "[[corner]]"]
        lines += [f"{key:<7} = {value(entry)}" for key, entry in corner.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# The configuration goes to build/ only: every configuration in signoff/ is
# signed off in CI, and these corners are not part of the locked set.

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kilt.crossed")
    parser.add_argument("--out", default="build/crossed", help="configuration and run folders")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="one bench (repeatable); default every block bench")
    parser.add_argument("--corner", help="crossings, with commas between them; default all four")
    parser.add_argument("-j", type=int, default=2, help="runs at once")
    parser.add_argument("--write-only", action="store_true", help="write the configuration and stop")
    args = parser.parse_args(argv)

    with open(ROOT / LIMITS, "rb") as handle:
        corners = crossings(tomllib.load(handle).get("corner", []))
    names = [corner["name"] for corner in corners]
    chosen = args.corner.split(",") if args.corner else names
    unknown = [name for name in chosen if name not in names]
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)} (known: {', '.join(names)})")

    out = pathlib.Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    config = out / "lane_crossed.toml"
    config.write_text(configuration(corners))
    print(f"wrote {config}")
    if args.write_only:
        return 0

    failed = []
    for bench in args.bench or BENCHES:
        start = time.monotonic()
        command = ["signoff", "sim", str(config), bench, "--corner", ",".join(chosen),
                   "-j", str(args.j), "--out", str(out / bench)]
        print("$ " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT)
        print(f"{bench}: exit {result.returncode}, {time.monotonic() - start:.0f} s", flush=True)
        if result.returncode:
            failed.append(bench)
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
