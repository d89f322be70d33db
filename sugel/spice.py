"""Kit set-up and batch runs of ngspice for the project's own scripts."""

import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CORNERS = {
    "typical": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]()@:]*)\s*=\s*({NUMBER})\s*$")


class SimulationError(RuntimeError):
    pass


def kit_header(corner):
    """Model sections and globals of a corner, as the sign-off header gives them."""
    c = CORNERS[corner]
    hbt = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}[c["res"]]
    dio = {"tt": "tt", "ss": "ss", "ff": "ff"}[c["process"]]
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def write_spiceinit(folder):
    lines = ["set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{OSDI / name}'")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def defines(paths, cell):
    """True when one of the files defines subcircuit cell."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.I | re.M)
    for path in paths:
        try:
            if pattern.search(Path(path).read_text()):
                return True
        except OSError:
            continue
    return False


def parse_figures(text):
    """Every 'name = number' line of a log, later lines winning."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    return figures


def run(deck_text, folder, name="run"):
    """Run one batch deck in folder; return the log text. Raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(proc.stdout)
    # gmin and source stepping are convergence aids: a singular matrix met on the way, or a
    # stepping method that gives up before the next one succeeds, is only a warning
    bad = [line for line in proc.stdout.splitlines()
           if re.search(r"\berror\b|simulation interrupted|timestep too small|singular matrix"
                        r"|no such vector|failed", line, re.I)
           and not re.search(r"(gmin|source) stepping failed|warning: singular matrix", line, re.I)]
    if proc.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {proc.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    return proc.stdout


def joined_cards(text):
    """Cards of a SPICE text as written, continuations joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SimulationError("netlist begins with a continuation line")
            found[-1] += " " + line[1:]
            continue
        found.append(line)
    return found


def cards(text):
    """Cards of a SPICE text in lower case, continuations joined and comments dropped."""
    # blanks inside braces belong to an expression, not between words
    found = [re.sub(r"\{[^{}]*\}", lambda m: re.sub(r"\s+", "", m.group(0)), card)
             for card in joined_cards(text)]
    return [re.sub(r"\s*=\s*", "=", card.lower()) for card in found]
