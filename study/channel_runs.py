"""Channel testbench runs through signoff sim"""

import json
import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "iq_sampler.toml"

# agreement asked of a second simulation of the same testbench
TOLERANCES = {
    "codes": {"phase_err_deg": 0.02, "gain_err_db": 0.005, "memory_pct": 0.01},
    "order": {"order_ps": 5.0},
    "sfdr": {"sfdr_db": 1.0},
    "ripple": {"spur_dbfs": 1.0},
    "ripple_hv": {"spur_dbfs": 1.0},
}

FIGURE = re.compile(r"^(\w+) = (.*)$")


class RunError(Exception):
    pass


# figures

def read_figures(path):
    """The figures that a post script printed as 'name = number'"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no post-script log")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise RunError(f"{path}: not a text file") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} = {text} is not finite")
        if name in figures:
            raise RunError(f"{path}: {name} is printed twice")
        figures[name] = value
    return figures


# configurations

def write_if_changed(path, text):
    """Write a file only when its text changes, so that a run that reads it meanwhile sees it whole"""
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


def variant_config(comment, configuration, decks, settings=None):
    """A signoff configuration of some channel testbenches, each with the deck that decks names for it.

    The [vars] table is kept, so that -D channel_netlist=PATH still chooses the netlist."""
    lines = [f'include = "{configuration["include"]}"']
    lines += [f"{key} = {json.dumps(value)}" for key, value in (settings or {}).items()]
    for table in ("vars", "library"):
        entries = configuration.get(table)
        if entries:
            lines += ["", f"[{table}]"] + [f"{key} = {json.dumps(value)}" for key, value in entries.items()]
    for cell in configuration["cell"]:
        lines += ["", "[[cell]]"] + [f"{key} = {json.dumps(value)}" for key, value in cell.items()]
    for bench in configuration["bench"]:
        if bench["name"] not in decks:
            continue
        entry = dict(bench, deck=str(decks[bench["name"]]))
        lines += ["", "[[bench]]"] + [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    if "spice" in configuration:
        lines += ["", "[spice]"] + [f"{key} = {json.dumps(value)}" for key, value in configuration["spice"].items()]
    return f"# {comment}\n" + "\n".join(lines) + "\n"


def write_variant(configuration, benches, change, deck_dir, path, comment, settings=None):
    """Write changed decks of some testbenches into deck_dir, and at path a configuration that runs them"""
    deck_dir.mkdir(parents=True, exist_ok=True)
    decks = {}
    for bench in configuration["bench"]:
        if bench["name"] not in benches:
            continue
        source = ROOT / bench["deck"]
        if not source.is_file():
            raise RunError(f"{relative(source)}: no deck, build it with make")
        deck = deck_dir / source.name
        write_if_changed(deck, change(source.read_text(), bench["name"]))
        decks[bench["name"]] = relative(deck)
    if missing := sorted(set(benches) - set(decks)):
        raise RunError(f"the configuration has no testbench {', '.join(missing)}")
    write_if_changed(path, variant_config(comment, configuration, decks, settings))
    return path


# runs

def sim_command(configuration, bench, corner, out, defines=None):
    """The signoff sim command of one testbench at one corner, on one core"""
    command = ["signoff", "sim", str(relative(configuration)), bench, "--corner", corner, "-j", "1",
               "--out", str(relative(out))]
    for name, value in (defines or {}).items():
        command += ["-D", f"{name}={value}"]
    return command


def simulate(command, lock):
    """Run a signoff sim command from the project's root, and return its exit code and output"""
    with lock:
        print(f"start {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("signoff is not on the path") from None
    with lock:
        print(f"done  {' '.join(command)} (exit {result.returncode})", flush=True)
    return result.returncode, result.stdout + result.stderr


def relative(path):
    path = pathlib.Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path
