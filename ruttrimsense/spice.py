# ---------------------------------------------------------------------------
# spice.py      ngspice runs outside signoff
# ---------------------------------------------------------------------------
"""Small ngspice runner for the error budget's own DC and operating-point decks."""

import os
import pathlib
import re
import subprocess
import threading

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|interrupted due to error|Timestep too small|"
                    r"Unable to find definition|Unknown model type", re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SpiceError(RuntimeError):
    pass


def corner_header(process, temp, cap="typ", mismatch=False, seed=1):
    """Model libraries and temperature for one process corner."""
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{suffix}",
        f".option seed={seed}",
        f".temp {temp}",
    ]) + "\n"


def _init_folder(folder):
    init = folder / "init"
    init.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1"]
    lines += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    # written aside and renamed, since parallel runs read the same file
    staged = init / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    staged.write_text("\n".join(lines) + "\n")
    staged.replace(init / ".spiceinit")
    return init


def run(deck, folder, name="run"):
    """Run one deck in batch mode and return its printed values by name."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(_init_folder(folder).resolve()))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return parse(log)


def parse(log):
    """Values printed as 'name = number'; an error line or no value at all fails."""
    if _ERROR.search(log):
        raise SpiceError(_ERROR.search(log).group(0).strip())
    values = {name.lower(): float(value) for name, value in _VALUE.findall(log)}
    if not values:
        raise SpiceError("no value printed")
    return values
