"""Run our own ngspice decks at a corner of the locked limits, one thread a run."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sutmix.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(**{key: entry[key] for key in entry}) for entry in table["corner"]}


def configuration(path="signoff/sutmix.toml"):
    return tomllib.loads((ROOT / path).read_text())


def options():
    """The simulator options of the sign-off configuration, so our own runs match its runs."""
    return configuration().get("spice", {}).get("options", "")


def leaves():
    """The leaf blocks that the sign-off configuration lists, the drawn core left out."""
    return [name for name in configuration()["library"]["cells"] if name != "sutmix_core"]


def header(corner, seed=None, vdd=None, temp=None):
    end = "_mismatch" if seed else ""
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner.process}{end}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner.process}{end}",
        f".lib {MODELS}/cornerRES.lib res_{corner.res}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}{end}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner.hbt}{end}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".include {STDCELLS}",
        f".option seed={seed or 1} {options()}",
        f".temp {corner.temp if temp is None else temp}",
        f".param vdd={corner.vdd if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def cells(*names):
    """Include lines for our own subcircuits, by file name under spice/."""
    return "".join(f".include {ROOT / 'spice' / name}.sp\n" for name in names)


def run(deck, folder, timeout=1800):
    """Write deck as run.sp in folder, run ngspice in batch mode and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # under sign-off, its own start-up file stands
    if "SIGNOFF_DIR" not in env or "SPICE_USERINIT_DIR" not in env:
        init = (ROOT / "bench" / "spiceinit").read_text() + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
        (folder / ".spiceinit").write_text(init)
        env["SPICE_USERINIT_DIR"] = str(folder)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=timeout)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"\berror\b|simulation interrupted|timestep too small|unable to open", line, re.I)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder}: {'; '.join(errors[:3]) or done.returncode}")
    return done.stdout


def figures(text):
    """Every 'name = number' line that a deck printed."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


EXTRACTED_CORE = ROOT / "build" / "extracted" / "sutmix_core_merged.spice"
SCHEMATIC_CORE = ROOT / "spice" / "sutmix_core.sp"
SURROUNDINGS = ROOT / "bench" / "sutmix_tb.inc"


def core_netlist(schematic=False):
    """The extracted core once it is drawn, else the schematic."""
    return SCHEMATIC_CORE if schematic or not EXTRACTED_CORE.exists() else EXTRACTED_CORE


def with_root(text):
    """Deck text with $ROOT written out as the project's folder, as signoff does."""
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)


def with_core(text, core):
    """Deck text with the shared surroundings written in and the core taken from the given netlist."""
    text = text.replace(f".include {SURROUNDINGS}", SURROUNDINGS.read_text())
    text = text.replace(".include spice/sutmix_core.sp", f".include {core}")
    if Path(core) != SCHEMATIC_CORE:
        # the extracted core is flat: x1/n inside it is x1_n
        text = re.sub(r"\bxdut\.xcore\.(x\w+)\.(\w+)", r"xdut.xcore.\1_\2", text)
    return text


def without_supplied(text, names):
    """Deck text less its own includes of the blocks that the run supplies, as signoff drops them."""
    if not names:
        return text
    return re.sub(rf"(?m)^\.include spice/(?:{'|'.join(map(re.escape, names))})\.sp\n", "", text)


def bench(path, corner, names, folder, seed=None, vdd=None, temp=None, params=None, core=SCHEMATIC_CORE):
    """Run a bench deck of bench/ as signoff would: models and cells go in after its title line."""
    text = without_supplied(with_core(with_root(Path(path).read_text()), core), names)
    title, _, body = text.partition("\n")
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    deck = title + "\n" + header(corner, seed, vdd, temp) + extra + cells(*names) + body
    return run(deck, folder)
