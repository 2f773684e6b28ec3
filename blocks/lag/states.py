# ============================================================================
# states.py        lag counters against the state table
# ============================================================================

import argparse
import random
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from itertools import takewhile
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
TABLE   = ROOT / "tests" / "cases" / "lag_states.csv"
SOURCES = [ROOT / "blocks" / "lag" / "lag.v", ROOT / "blocks" / "lag" / "lag_tb.v"]
MODELS  = ROOT / "verilog" / "pecan_hv.v"
BUILD   = ROOT / "build" / "lag"

SEED       = 2101
PERIOD_PS  = 4000
MODULUS    = 256
STATES     = ("pp", "p0", "pm", "0p", "00", "0m", "mp", "m0", "mm")
HEADER     = ["x_sign", "x_mag", "y_sign", "y_mag", "x", "y", "counter"]
VALUES     = {"+1": 1, "0": 0, "-1": -1}
LETTERS    = {1: "p", 0: "0", -1: "m"}
CHECK_KEYS = ("step", "p_sign", "p_mag") + STATES
SHOWN      = 20


class StateError(Exception):
    pass


def counter(state):
    return f"count_{state}"


# ----------------------------------------------------------------------------
# State table
# ----------------------------------------------------------------------------

def read_table(text, source="lag_states.csv"):
    """Code (x_sign, x_mag, y_sign, y_mag) to (x, y, state)."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0][1].split(",") != HEADER:
        raise StateError(f"{source}: header is not {','.join(HEADER)}")

    table = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise StateError(f"{source}:{number}: {len(fields)} fields, not {len(HEADER)}")
        if any(bit not in ("0", "1") for bit in fields[:4]):
            raise StateError(f"{source}:{number}: code {','.join(fields[:4])} is not four bits")
        if fields[4] not in VALUES or fields[5] not in VALUES:
            raise StateError(f"{source}:{number}: values {fields[4]} and {fields[5]} are not "
                             f"+1, 0 or -1")
        code = tuple(int(bit) for bit in fields[:4])
        x, y = VALUES[fields[4]], VALUES[fields[5]]
        state = LETTERS[x] + LETTERS[y]
        if fields[6] != counter(state):
            raise StateError(f"{source}:{number}: counter {fields[6]} does not hold "
                             f"x = {fields[4]}, y = {fields[5]}")
        if code in table:
            raise StateError(f"{source}:{number}: code {','.join(fields[:4])} appears twice")
        table[code] = (x, y, state)

    if len(table) != 16:
        raise StateError(f"{source}: {len(table)} codes, not 16")
    return table


def load_table(path=TABLE):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StateError(f"{path}: state table missing")
    return read_table(text, Path(path).name)


# ----------------------------------------------------------------------------
# Stream
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    """One clock cycle of the testbench."""
    code:   tuple
    clear:  int = 0
    rst_n:  int = 1
    rst_ps: int = 0
    check:  int = 0

    def line(self):
        return " ".join(str(value) for value in
                        (*self.code, self.clear, self.rst_n, self.rst_ps, self.check))


NONZERO = [(0, 1, 0, 1), (0, 1, 1, 1), (1, 1, 0, 1), (1, 1, 1, 1)]
ZERO    = [(0, 0, 0, 0), (0, 0, 1, 0), (1, 0, 0, 0), (1, 0, 1, 0)]
CODES   = [(a, b, c, d) for a in (0, 1) for b in (0, 1) for c in (0, 1) for d in (0, 1)]


class Stream:
    """Builds the step list, holding rst_n from time zero."""

    def __init__(self, seed):
        self.random = random.Random(seed)
        self.steps = []
        self.rst_n = 0

    def cycle(self, code, clear=0, check=0, rst_n=None, rst_ps=0):
        if rst_n is None or rst_n == self.rst_n:
            rst_n, rst_ps = self.rst_n, 0
        self.rst_n = rst_n
        self.steps.append(Step(code, clear, rst_n, rst_ps, check))

    def mark(self):
        if self.steps:
            self.steps[-1] = replace(self.steps[-1], check=1)

    def pick(self, codes, weights=None):
        return self.random.choices(codes, weights)[0]

    def run(self, count, codes=CODES, weights=None, every=0):
        for index in range(1, count + 1):
            self.cycle(self.pick(codes, weights), check=int(every > 0 and index % every == 0))
        self.mark()

    def hold_reset(self, count):
        for _ in range(count):
            self.cycle(self.pick(CODES), check=1)

    def reset(self, assert_ps, count):
        self.mark()
        self.cycle(self.pick(CODES), rst_n=0, rst_ps=assert_ps, check=1)
        self.hold_reset(count - 1)

    def release(self, release_ps, lead, clear_steps=()):
        # Non-zero samples only, with the first edges checked one by one
        for index in range(lead):
            clear = int(index in clear_steps)
            check = int(index < 6 or index == lead - 1)
            if index == 0:
                self.cycle(self.pick(NONZERO), clear, check, rst_n=1, rst_ps=release_ps)
            else:
                self.cycle(self.pick(NONZERO), clear, check)

    def clear(self, count):
        self.mark()
        for _ in range(count):
            self.cycle(self.pick(CODES), clear=1, check=1)


def stream(seed=SEED):
    build = Stream(seed)
    skewed = [8 if code == (1, 1, 1, 1) else 1 for code in CODES]

    # Power-on reset
    build.hold_reset(3)
    build.release(300, lead=40)
    build.run(600, every=50)
    build.clear(1)
    build.run(200, every=50)

    # Past a counter wrap
    build.run(1200, weights=skewed, every=100)
    build.clear(3)
    build.run(100)

    # Reset mid-stream
    build.reset(2700, 2)
    build.release(3900, lead=20)
    build.run(300, every=100)

    # Clear across the release
    build.reset(1500, 1)
    build.release(100, lead=12, clear_steps=(0, 1, 2, 3))
    build.run(200, every=100)

    # Reset again before the synchroniser lets go
    build.reset(3300, 3)
    build.release(900, lead=1)
    build.reset(500, 2)
    build.release(2500, lead=16)

    # Zero samples only, both codes of each
    build.run(400, codes=ZERO, every=100)
    build.run(600, every=100)
    build.mark()
    return build.steps


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Checkpoint:
    step:    int
    counts:  dict
    product: int


@dataclass(frozen=True)
class Edge:
    registered: tuple
    counts:     dict
    counted:    tuple
    cleared:    bool


def edges(steps, table):
    """The lag after each step's closing edge, as the RTL runs."""
    rst_n = meta = sync = valid = 0
    registered = (0, 0, 0, 0)
    counts = dict.fromkeys(STATES, 0)

    for step in steps:
        counted, cleared = None, False

        # Reset asserted within the cycle
        if step.rst_n != rst_n:
            rst_n = step.rst_n
            if not rst_n:
                meta = sync = valid = 0
                registered = (0, 0, 0, 0)
                counts = dict.fromkeys(STATES, 0)
                cleared = True

        # Closing edge
        if rst_n:
            if sync:
                if step.clear:
                    counts = dict.fromkeys(STATES, 0)
                    cleared = True
                elif valid:
                    counted = registered
                    state = table[registered][2]
                    counts[state] = (counts[state] + 1) % MODULUS
                registered = step.code
                valid = 1
            meta, sync = 1, meta

        yield Edge(registered, dict(counts), counted, cleared)


def model(steps, table):
    """Counters and product expected at each checked step."""
    checkpoints = []
    for number, (step, edge) in enumerate(zip(steps, edges(steps, table)), start=1):
        if step.check:
            x, y, _ = table[edge.registered]
            checkpoints.append(Checkpoint(number, edge.counts, x * y))
    return checkpoints


def coverage(steps, table):
    """Codes counted and the largest count of one state between clears."""
    counted, largest = set(), 0
    run = dict.fromkeys(STATES, 0)
    for edge in edges(steps, table):
        if edge.cleared:
            run = dict.fromkeys(STATES, 0)
        if edge.counted is not None:
            counted.add(edge.counted)
            state = table[edge.counted][2]
            run[state] += 1
            largest = max(largest, run[state])
    return counted, largest


def stream_problems(steps, table):
    """What the stream fails to exercise."""
    problems = []

    # States and wrap
    counted, largest = coverage(steps, table)
    missing = [",".join(map(str, code)) for code in CODES if code not in counted]
    if missing:
        problems.append(f"codes never counted: {' '.join(missing)}")
    if largest <= MODULUS:
        problems.append(f"no state counts past {MODULUS} between clears ({largest})")
    if not any(step.clear for step in steps):
        problems.append("clear never asserted")

    # Reset
    moved = [index for index in range(len(steps))
             if steps[index].rst_n != (steps[index - 1].rst_n if index else 0)]
    releases = [index for index in moved if steps[index].rst_n]
    asserted = [index for index in moved if not steps[index].rst_n]
    late = [index + 1 for index in moved if not 0 < steps[index].rst_ps < PERIOD_PS]
    if late:
        problems.append(f"rst_n moves outside its cycle at steps {late}")
    if len({steps[index].rst_ps for index in releases}) < 3:
        problems.append("rst_n released at fewer than 3 offsets")
    if len(asserted) < 2:
        problems.append("rst_n asserted mid-stream fewer than twice")
    for index in releases:
        first = list(takewhile(lambda step: step.rst_n, steps[index:index + 4]))
        if any(step.code not in NONZERO for step in first):
            problems.append(f"zero sample within four cycles of the release at step {index + 1}")

    if not steps or not steps[-1].check:
        problems.append("no checkpoint at the end")
    return problems


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise StateError(f"{command[0]} is not installed")
    if result.returncode != 0 or result.stderr.strip():
        detail = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise StateError(f"{what} failed: {detail[-1] if detail else 'no output'}")
    return result.stdout


def sources(netlist=None):
    """The RTL, or a gate-level netlist of lag_top with the cell models."""
    if netlist is None:
        return [], SOURCES
    for path in (Path(netlist), MODELS):
        if not path.is_file():
            raise StateError(f"{path}: netlist missing")
    return ["-DGATE_LEVEL"], [Path(netlist), MODELS, SOURCES[-1]]


def simulate(steps, build=BUILD, netlist=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise StateError(f"{tool} is not installed")
    defines, files = sources(netlist)
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    stimulus = build / "lag_stimulus.txt"
    binary = build / "lag_tb.vvp"
    log = build / "lag_tb.log"

    stimulus.write_text("".join(step.line() + "\n" for step in steps))
    run(["iverilog", "-g2005", "-Wall", "-Wno-timescale", *defines, "-o", str(binary),
         *map(str, files)], "iverilog")
    text = run(["vvp", "-n", str(binary), f"+stimulus={stimulus}"], "vvp")
    log.write_text(text)
    return text


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Observed:
    step:   int
    p_sign: int
    p_mag:  int
    counts: dict


def key_name(key):
    return counter(key) if key in STATES else key


def parse_checkpoint(words, where):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or key not in CHECK_KEYS:
            raise StateError(f"{where}: '{word}' does not parse")
        if key in values:
            raise StateError(f"{where}: {key_name(key)} given twice")
        if not value.isdigit():
            raise StateError(f"{where}: {key_name(key)} reads '{value}'")
        values[key] = int(value)

    missing = [key_name(key) for key in CHECK_KEYS if key not in values]
    if missing:
        raise StateError(f"{where}: checkpoint without {', '.join(missing)}")
    for key in STATES:
        if values[key] >= MODULUS:
            raise StateError(f"{where}: {counter(key)} reads {values[key]}, past 8 bits")
    for key in ("p_sign", "p_mag"):
        if values[key] > 1:
            raise StateError(f"{where}: {key} reads {values[key]}")
    return Observed(values["step"], values["p_sign"], values["p_mag"],
                    {state: values[state] for state in STATES})


def parse_log(text, source="lag_tb.log"):
    """Checkpoints and the step count of the end line."""
    checkpoints, ended = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{source}:{number}"
        if ended is not None:
            raise StateError(f"{where}: line after the end line")
        if words[0] == "check":
            checkpoints.append(parse_checkpoint(words[1:], where))
        elif words[0] == "end" and len(words) == 2 and words[1].startswith("steps=") \
                and words[1][6:].isdigit():
            ended = int(words[1][6:])
        else:
            raise StateError(f"{where}: line does not parse: {line.strip()}")
    if ended is None:
        raise StateError(f"{source}: no end line, the simulation stopped early")
    return checkpoints, ended


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass
class Verdict:
    failures:    list
    counters:    int
    products:    int
    checkpoints: int


def compare(expected, observed, steps, ended):
    failures = []
    counters = products = 0
    if ended != steps:
        failures.append(f"simulation ran {ended} steps of {steps}")
    if len(observed) != len(expected):
        failures.append(f"log holds {len(observed)} checkpoints, the stream {len(expected)}")

    for index, (want, got) in enumerate(zip(expected, observed), start=1):
        where = f"step {want.step} (checkpoint {index})"
        if got.step != want.step:
            failures.append(f"checkpoint {index} is at step {got.step}, not {want.step}")
            continue

        # Counters
        for state in STATES:
            counters += 1
            if got.counts[state] != want.counts[state]:
                failures.append(f"{counter(state)} at {where}: {got.counts[state]}, "
                                f"expected {want.counts[state]}")

        # Product, whose sign is free when it is zero
        products += 1
        if got.p_mag != int(want.product != 0):
            failures.append(f"p_mag at {where}: {got.p_mag}, product {want.product:+d}")
        if want.product:
            products += 1
            if got.p_sign != int(want.product < 0):
                failures.append(f"p_sign at {where}: {got.p_sign}, product {want.product:+d}")
    return Verdict(failures, counters, products, len(expected))


def judge(text, steps, table, source="lag_tb.log"):
    expected = model(steps, table)
    observed, ended = parse_log(text, source)
    return compare(expected, observed, len(steps), ended)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/lag/states.py")
    parser.add_argument("--build", default=str(BUILD), help="folder of the Icarus run")
    parser.add_argument("--log", help="judge this log instead of running Icarus")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--netlist", help="simulate this gate-level lag_top instead of the RTL")
    args = parser.parse_args(argv)

    try:
        table = load_table(args.table)
        steps = stream()
        problems = stream_problems(steps, table)
        if problems:
            raise StateError(f"stream of seed {SEED}: {'; '.join(problems)}")
        if args.log:
            try:
                text = Path(args.log).read_text()
            except FileNotFoundError:
                raise StateError(f"{args.log}: simulation log missing")
            source = args.log
        else:
            text = simulate(steps, args.build, args.netlist)
            source = str(Path(args.build) / "lag_tb.log")
        verdict = judge(text, steps, table, source)
    except StateError as error:
        print(f"lag states: FAIL {error}")
        return 1

    if verdict.failures:
        for failure in verdict.failures[:SHOWN]:
            print(f"lag states: FAIL {failure}")
        if len(verdict.failures) > SHOWN:
            print(f"lag states: FAIL {len(verdict.failures) - SHOWN} further mismatches")
        return 1

    design = f", netlist {args.netlist}" if args.netlist else ""
    print(f"lag states: PASS {len(steps)} samples, {verdict.checkpoints} checkpoints, "
          f"{verdict.counters} counter comparisons, {verdict.products} product comparisons, "
          f"seed {SEED}{design}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
