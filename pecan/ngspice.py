# ============================================================================
# ngspice.py        corner decks and piped ngspice sessions
# ============================================================================

import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SimulationError(Exception):
    pass


KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_OSDI   = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
OPTIONS    = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16"
MARKER     = "@@"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def label(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"{self.name}_{volts}V_{self.temp:g}C".replace("-", "m")

    def model_lines(self, pdk_root):
        models = Path(pdk_root) / KIT_MODELS
        diode = "dio_tt" if self.process == "tt" else f"dio_{self.process}"
        return [
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ",
            f".lib {models}/cornerHBT.lib hbt_typ",
            f".lib {models}/cornerDIO.lib {diode}",
            f".include {models}/sg13g2_bondpad.lib",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]


def corners(limits_path):
    """Corners of the locked limits file, by name."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise SimulationError(f"{limits_path}: limits file missing") from None
    except OSError as error:
        raise SimulationError(f"{limits_path}: limits file unreadable, "
                              f"{error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{limits_path}: garbled, {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"],
                            float(entry["vdd"]), float(entry["temp"]))
        except KeyError as missing:
            raise SimulationError(f"{limits_path}: corner {entry} lacks {missing}") from None
        except (ValueError, TypeError) as error:
            raise SimulationError(f"{limits_path}: garbled, {error}") from None
        if corner.name in found:
            raise SimulationError(f"{limits_path}: corner {corner.name} given twice")
        found[corner.name] = corner
    if not found:
        raise SimulationError(f"{limits_path}: no [[corner]]")
    return found


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / KIT_OSDI
    lines = ["* .spiceinit        written by pecan/ngspice.py for one worker",
             "set num_threads = 1"]
    for name in OSDI_FILES:
        path = osdi / name
        if not path.exists():
            raise SimulationError(f"kit model {path} missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reply parsing
# ----------------------------------------------------------------------------

MEASURE_FAILED = (re.compile(r"^\s*Error: measure\s"),
                  re.compile(r"^\s*meas\S*\s.*\bfailed!\s*$"),
                  re.compile(r"^\s*Error: &(\w+): no such variable\.\s*$"))
TROUBLE = re.compile(r"error|timestep too small|singular|aborted|fatal", re.I)
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_reply(lines, names, source):
    """Measured values by name; None for a measurement that found nothing."""
    values = {}
    for line in lines:
        if line.startswith(f"{MARKER}m "):
            fields = line.split()
            name = fields[1] if len(fields) > 1 else ""
            if name not in names or name in values:
                raise SimulationError(f"{source}: unexpected measurement line '{line}'")
            if len(fields) == 2:
                values[name] = None
            elif len(fields) == 3 and NUMBER.match(fields[2]):
                value = float(fields[2])
                if not math.isfinite(value):
                    raise SimulationError(f"{source}: {name} is {fields[2]}")
                values[name] = value
            else:
                raise SimulationError(f"{source}: garbled measurement line '{line}'")
            continue
        if any(pattern.match(line) for pattern in MEASURE_FAILED):
            continue
        if TROUBLE.search(line):
            raise SimulationError(f"{source}: ngspice says '{line.strip()}'")
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source}: no reply for {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, holding one deck."""

    def __init__(self, folder, deck, pdk_root, command="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit(pdk_root))
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "session.log", "w")
        self.runs = 0
        self.requests = 0
        try:
            self.process = subprocess.Popen(
                [command, "-p"], cwd=self.folder, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SimulationError(f"cannot start {command}: {error}") from None
        self.exchange(["source deck.sp"], [])

    def exchange(self, commands, names):
        self.requests += 1
        end = f"{MARKER}end {self.requests}"
        script = list(commands)
        script += [f"echo {MARKER}m {name} $&{name}" for name in names]
        script += ["destroy all", f"echo {end}"]
        try:
            self.process.stdin.write("\n".join(script) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"{self.folder}: ngspice has stopped") from None
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"{self.folder}: ngspice ended before '{end}'")
            self.log.write(line)
            line = line.rstrip("\n")
            if line == end:
                break
            if " -> " in line and line.startswith("ngspice"):
                continue
            reply.append(line)
        return parse_reply(reply, names, f"{self.folder} request {self.requests}")

    def transient(self, sources, loads, stop, step, measures):
        """Run one transient; sources map a voltage source to its PWL points."""
        commands = []
        for name, points in sources.items():
            flat = " ".join(f"{value:.6g}" for point in points for value in point)
            commands.append(f"alter @{name}[pwl] = [ {flat} ]")
        for name, farads in loads.items():
            commands.append(f"alter {name} = {farads:.6g}")
        # Runs one step past the stop, so that measures at the stop find their point
        commands.append(f"tran {step / 10:.4g} {stop + step:.6g} 0 {step:.4g}")
        commands += [f"meas tran {name} {text}" for name, text in measures.items()]
        self.runs += 1
        return self.exchange(commands, list(measures))

    def operating_point(self, sources, currents):
        """DC solution; sources map a voltage source to its level."""
        commands = [f"alter @{name}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]"
                    for name, level in sources.items()]
        commands.append("op")
        commands += [f"let {name} = {expression}" for name, expression in currents.items()]
        self.runs += 1
        return self.exchange(commands, list(currents))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                self.process.kill()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
