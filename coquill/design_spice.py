import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass


class DesignError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    passives: str  # nom, high or low resistor and capacitor sheets
    temp: float
    vdd: float


CORNERS = {
    "tt_027C_1v80": Corner("tt_027C_1v80", "tt", "nom", 27, 1.8),
    "ss_n40C_1v62": Corner("ss_n40C_1v62", "ss", "high", -40, 1.62),
    "ff_125C_1v98": Corner("ff_125C_1v98", "ff", "low", 125, 1.98),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise DesignError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}") from None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isfile(os.path.join(path, "sky130.lib.spice")):
        raise DesignError(f"no sky130.lib.spice under {path}")
    return path


def model_header(corner_):
    """Model includes of one corner.

    The combined library's tt, ss and ff sections carry nominal passives, so the
    same files are included here one by one with the corner's resistor and
    capacitor sheets swapped in.
    """
    base = kit_root()
    process = corner_.process
    passives = corner_.passives
    rescap = "typical" if passives == "nom" else passives
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{passives}.spice",
        f".include {base}/continuous/parameters_cap_{passives}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {base}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".temp {corner_.temp}",
        f".param vdd={corner_.vdd}",
    ]
    return "\n".join(lines) + "\n"


def read_subckt(path):
    """A cell netlist as ngspice reads it (xschem writes its top line commented)."""
    if not os.path.isfile(path):
        raise DesignError(f"netlist {path} not found (build it with make)")
    text = open(path).read()
    text = re.sub(r"^\*\*\.subckt", ".subckt", text, flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    if not re.search(r"^\.subckt\s", text, flags=re.M):
        raise DesignError(f"{path} holds no .subckt")
    return text


def run(deck, keep=None):
    """Run ngspice in batch mode on one deck and return its standard output."""
    if shutil.which("ngspice") is None:
        raise DesignError("ngspice not found")
    folder = tempfile.mkdtemp(prefix="design_") if keep is None else keep
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    if keep is None:
        shutil.rmtree(folder, ignore_errors=True)
    if result.returncode != 0:
        raise DesignError(f"ngspice failed (exit {result.returncode}):\n{_tail(output)}")
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if errors:
        raise DesignError("ngspice reported errors:\n" + "\n".join(errors[:10]))
    return output


def _tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_values(text, names):
    """Values printed as 'name = number' for every requested name.

    A name that is missing, printed twice with different values, or followed by
    something other than a number is an error.
    """
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)", line)
        if not match:
            continue
        key, value = match.group(1).lower(), match.group(2).rstrip(",")
        if key in found and found[key] != value:
            raise DesignError(f"ngspice printed {key} twice, as {found[key]} and {value}")
        found[key] = value
    values = {}
    for name in names:
        raw = found.get(name.lower())
        if raw is None:
            raise DesignError(f"ngspice printed no value for {name}")
        if not re.fullmatch(_NUMBER, raw):
            raise DesignError(f"ngspice printed {raw!r} for {name}, not a number")
        values[name] = float(raw)
    return values
