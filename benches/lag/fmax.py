# ============================================================================
# fmax.py        lag block fmax by OpenSTA on the routed netlist
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "lag" / "base"
LIB   = ROOT / "lib"

NETLIST = BLOCK / "6_final.v"
SPEF    = BLOCK / "6_final.spef"
SDC     = ROOT / "blocks" / "lag" / "lag.sdc"
TOP     = "lag_top"
WORK    = ROOT / "build" / "lag_fmax"

FIGURE         = "fmax_mhz"
RETIMED_SHARE  = 0.01          # of the retimed period, either side of zero
DIGITS         = 4             # report_checks -digits
SLACK_ROUNDING = 2e-4          # ns, figures printed to DIGITS
CLOCK_ROUNDING = 5e-6          # ns, get_property prints six decimals
SPARE_PREFIX   = "spare_"
MARKER         = "@@ lag_fmax"
SECTIONS       = ("begin", "units", "clock", "annotation", "open_drivers", "check_setup",
                  "max", "min", "worst", "end")

# required-time line          check at a max path   check at a min path
CHECK_LINES = {
    "library setup time":     ("setup",             None),
    "library recovery time":  ("recovery",          None),
    "library hold time":      (None,                "hold"),
    "library removal time":   (None,                "removal"),
    "output external delay":  ("output setup",      "output hold"),
}

# check_setup warnings that the spares raise
SPARE_WARNINGS = ("unclocked register/latch pin", "unconstrained endpoint")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Inputs:
    liberty: tuple
    netlist: Path
    spef: Path
    sdc: Path
    top: str


@dataclass(frozen=True)
class Clock:
    name: str
    period: float
    edges: tuple               # rise and fall as shares of the period
    port: str


@dataclass(frozen=True)
class TimedPath:
    kind: str                  # max or min
    check: str
    start: str
    end: str
    group: str
    arrival: float
    required: float
    slack: float
    met: bool

    def describe(self):
        return f"{self.slack:.4f} ns ({self.check}, {self.start} to {self.end})"


@dataclass(frozen=True)
class Run:
    clock: Clock
    worst_max: TimedPath
    worst_min: TimedPath
    spares: tuple              # check_setup items accepted as spares
    open_drivers: tuple        # unannotated drivers with no net
    warnings: tuple            # warnings while the views were read


# ----------------------------------------------------------------------------
# Corner and inputs
# ----------------------------------------------------------------------------

def corner_of(given, environ):
    """Corner from --corner or SIGNOFF_CORNER, which must agree."""
    from_signoff = environ.get("SIGNOFF_CORNER")
    if given and from_signoff and given != from_signoff:
        raise BenchError(f"--corner {given} but SIGNOFF_CORNER is {from_signoff}")
    corner = given or from_signoff
    if not corner:
        raise BenchError("no corner: give --corner or set SIGNOFF_CORNER")
    if not re.fullmatch(r"[a-z0-9]+", corner):
        raise BenchError(f"corner {corner!r} is not a plain lower-case name")
    return corner


def corner_liberty(corner, folder=LIB):
    found = sorted(folder.glob(f"pecan_hv_{corner}_*.lib"))
    if len(found) != 1:
        names = ", ".join(path.name for path in found) or "none"
        raise BenchError(f"corner {corner} needs one {folder.name}/pecan_hv_{corner}_*.lib, "
                         f"found {names}")
    return found[0]


def shown(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def checked_inputs(inputs):
    named = [("Liberty", path) for path in inputs.liberty]
    named += [("netlist", inputs.netlist), ("SPEF", inputs.spef), ("SDC", inputs.sdc)]
    for what, path in named:
        if not path.is_file():
            raise BenchError(f"{what} missing: {path}")
        if re.search(r"[{}\\]", str(path)):
            raise BenchError(f"{what} path holds a brace or backslash: {path}")
    if not re.fullmatch(r"\w+", inputs.top):
        raise BenchError(f"top {inputs.top!r} is not a plain module name")
    return inputs


# ----------------------------------------------------------------------------
# OpenSTA script
# ----------------------------------------------------------------------------

def sta_script(inputs, retime=None):
    """Tcl of one run, with the clock redefined when retime is (clock, period)."""
    name = "retimed" if retime else "estimate"
    lines = [
        "# " + "=" * 76,
        f"# {name}.tcl        lag fmax run, written by benches/lag/fmax.py",
        "# " + "=" * 76,
        "",
        "set sta_recovery_removal_checks_enabled 1",
        f'puts "{MARKER} begin"',
    ]
    lines += [f"read_liberty {{{path}}}" for path in inputs.liberty]
    lines += [
        f"read_verilog {{{inputs.netlist}}}",
        f"link_design {inputs.top}",
        f"read_spef {{{inputs.spef}}}",
        f"read_sdc {{{inputs.sdc}}}",
    ]
    if retime:
        clock, period = retime
        rise, fall = (share * period for share in clock.edges)
        lines.append(f"create_clock -name {{{clock.name}}} -period {period:.4f} "
                     f"-waveform {{{rise:.4f} {fall:.4f}}} [get_ports {{{clock.port}}}]")
    lines += [
        "set_propagated_clock [all_clocks]",
        "",
        f'puts "{MARKER} units"',
        "report_units",
        "",
        f'puts "{MARKER} clock"',
        "foreach clock [all_clocks] {",
        "    set shares {}",
        "    foreach edge [$clock waveform] {",
        "        lappend shares [expr {$edge / [$clock period]}]",
        "    }",
        '    puts "clock [get_name $clock] [get_property $clock period] $shares"',
        "    foreach source [get_property $clock sources] {",
        "        set name [get_full_name $source]",
        "        set kind [expr {[llength [get_ports -quiet $name]] ? \"port\" : \"pin\"}]",
        '        puts "source $name $kind"',
        "    }",
        "}",
        "",
        f'puts "{MARKER} annotation"',
        "report_parasitic_annotation -report_unannotated",
        "",
        "# An unconnected pin's net reads NULL through the SWIG layer.",
        f'puts "{MARKER} open_drivers"',
        'foreach pin [get_pins -hierarchical -filter "direction == output" *] {',
        '    if {[$pin net] eq "NULL"} {',
        '        puts "open [get_full_name $pin]"',
        "    }",
        "}",
        "",
        f'puts "{MARKER} check_setup"',
        "check_setup -verbose",
        "",
        f'puts "{MARKER} max"',
        f"report_checks -path_delay max -format full -group_path_count 1 -digits {DIGITS}",
        "",
        f'puts "{MARKER} min"',
        f"report_checks -path_delay min -format full -group_path_count 1 -digits {DIGITS}",
        "",
        f'puts "{MARKER} worst"',
        f"report_worst_slack -max -digits {DIGITS}",
        f"report_worst_slack -min -digits {DIGITS}",
        "",
        f'puts "{MARKER} end"',
    ]
    return "\n".join(lines) + "\n"


def run_sta(script, work, name):
    sta = shutil.which("sta")
    if sta is None:
        raise BenchError("sta is not on PATH")
    tcl = work / f"{name}.tcl"
    tcl.write_text(script)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl)], cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        errors = [line.strip() for line in result.stdout.splitlines()
                  if re.match(r"\s*Error\b", line)]
        detail = f" after {errors[0]!r}" if errors else ""
        raise BenchError(f"{name} run: sta exited with {result.returncode}{detail}, "
                         f"see {name}.log")
    return result.stdout


# ----------------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------------

def sections(text, label):
    """Lines of each marked section, in the script's order."""
    for line in text.splitlines():
        if re.match(r"\s*Error\b", line):
            raise BenchError(f"{label}: sta reports {line.strip()!r}")

    found, current = {}, None
    for line in text.splitlines():
        if line.startswith(MARKER):
            name = line[len(MARKER):].strip()
            expected = SECTIONS[len(found)] if len(found) < len(SECTIONS) else None
            if name != expected:
                raise BenchError(f"{label}: section {name!r} where {expected!r} was due")
            found[name], current = [], name
        elif current:
            found[current].append(line)

    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise BenchError(f"{label}: report ends before section {missing[0]}")
    if any(line.strip() for line in found["end"]):
        raise BenchError(f"{label}: text after the end marker")
    return found


def body(lines):
    return [line for line in lines if line.strip()]


def parse_units(lines, label):
    units = {}
    for line in body(lines):
        match = re.fullmatch(r"\s*(\w+)\s+(\S+)\s*", line)
        if not match:
            raise BenchError(f"{label}: units line does not parse: {line.strip()!r}")
        units[match[1]] = match[2]
    if units.get("time") != "1ns":
        raise BenchError(f"{label}: time unit is {units.get('time', 'missing')}, not 1ns")


def parse_clock(lines, label):
    clocks, sources = [], []
    for line in body(lines):
        fields = line.split()
        if fields[0] == "clock" and len(fields) == 5:
            try:
                clocks.append((fields[1], float(fields[2]), float(fields[3]), float(fields[4])))
            except ValueError:
                raise BenchError(f"{label}: clock line does not parse: {line.strip()!r}")
        elif fields[0] == "source" and len(fields) == 3 and fields[2] in ("port", "pin"):
            sources.append((fields[1], fields[2]))
        else:
            raise BenchError(f"{label}: clock line does not parse: {line.strip()!r}")

    if len(clocks) != 1:
        raise BenchError(f"{label}: {len(clocks)} clocks, the bench times one")
    if len(sources) != 1 or sources[0][1] != "port":
        listed = ", ".join(f"{name} ({kind})" for name, kind in sources) or "none"
        raise BenchError(f"{label}: clock {clocks[0][0]} needs one port as source, has {listed}")
    name, period, rise, fall = clocks[0]
    if not period > 0:
        raise BenchError(f"{label}: clock {name} has period {period}")
    return Clock(name, period, (rise, fall), sources[0][0])


def parse_annotation(lines, label):
    """Unannotated and partially unannotated drivers."""
    lists, current = {}, None
    for line in body(lines):
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers?\.", line)
        if match:
            current = match[2]
            lists[current] = (int(match[1]), [])
        elif current and line.startswith(" ") and len(line.split()) == 1:
            lists[current][1].append(line.strip())
        else:
            raise BenchError(f"{label}: annotation line does not parse: {line.strip()!r}")

    for kind in ("unannotated", "partially unannotated"):
        if kind not in lists:
            raise BenchError(f"{label}: annotation report has no count of {kind} drivers")
        count, names = lists[kind]
        if count != len(names):
            raise BenchError(f"{label}: {count} {kind} drivers counted, {len(names)} listed")
    return lists["unannotated"][1], lists["partially unannotated"][1]


def parse_open_drivers(lines, label):
    names = []
    for line in body(lines):
        fields = line.split()
        if len(fields) != 2 or fields[0] != "open":
            raise BenchError(f"{label}: open driver line does not parse: {line.strip()!r}")
        names.append(fields[1])
    return names


def parse_check_setup(lines, label):
    """(what, items) of each check_setup warning."""
    warnings = []
    for line in body(lines):
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+?)\.", line)
        if match:
            warnings.append((int(match[1]), match[2], []))
        elif warnings and line.startswith(" ") and len(line.split()) == 1:
            warnings[-1][2].append(line.strip())
        else:
            raise BenchError(f"{label}: check_setup line does not parse: {line.strip()!r}")

    result = []
    for count, what, items in warnings:
        if count != len(items):
            raise BenchError(f"{label}: check_setup counts {count} {what}, lists {len(items)}")
        result.append((re.sub(r"s$", "", what), items))
    return result


# ----------------------------------------------------------------------------
# Path reports
# ----------------------------------------------------------------------------

NUMBER = r"-?\d+\.\d+"
SLACK  = re.compile(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)")
ROW    = re.compile(rf"\s*(?:({NUMBER})\s+)?({NUMBER})\s+(?:[\^v]\s+)?(\S.*)")
NOTE   = re.compile(r"\s+\(.*\)")
HEADER = re.compile(r"\s*Delay\s+Time\s+Description")
RULE   = re.compile(r"-+")


def path_blocks(lines, label):
    blocks, current = [], None
    for line in lines:
        if line.startswith("Startpoint:"):
            if current is not None:
                raise BenchError(f"{label}: path ends without a slack line")
            current = [line]
        elif current is not None:
            current.append(line)
            if SLACK.fullmatch(line):
                blocks.append(current)
                current = None
        elif line.strip():
            raise BenchError(f"{label}: line outside a path: {line.strip()!r}")
    if current is not None:
        raise BenchError(f"{label}: path ends without a slack line")
    return blocks


def parse_path(block, kind, label):
    fields, rows, slack, met = {}, [], None, False
    for line in block:
        if not line.strip() or HEADER.fullmatch(line) or RULE.fullmatch(line) \
                or NOTE.fullmatch(line):
            continue
        match = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (\S+)(?: \(.*\))?",
                             line)
        if match:
            if match[1] in fields:
                raise BenchError(f"{label}: two {match[1]} lines in one path")
            fields[match[1]] = match[2]
            continue
        match = SLACK.fullmatch(line)
        if match:
            slack, met = float(match[1]), match[2] == "MET"
            continue
        match = ROW.fullmatch(line)
        if not match:
            raise BenchError(f"{label}: path line does not parse: {line.strip()!r}")
        rows.append((match[1], float(match[2]), match[3].strip()))

    for name in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
        if name not in fields:
            raise BenchError(f"{label}: path has no {name} line")
    if fields["Path Type"] != kind:
        raise BenchError(f"{label}: {fields['Path Type']} path in the {kind} report")

    checks = []
    for _, _, text in rows:
        if text in CHECK_LINES:
            check = CHECK_LINES[text][0 if kind == "max" else 1]
            if check is None:
                raise BenchError(f"{label}: {text} in a {kind} path")
            checks.append(check)
    if len(checks) != 1:
        raise BenchError(f"{label}: path to {fields['Endpoint']} has {len(checks)} check lines")

    arrival  = next((time for _, time, text in rows if text == "data arrival time"), None)
    required = next((time for _, time, text in rows if text == "data required time"), None)
    if arrival is None or required is None:
        raise BenchError(f"{label}: path to {fields['Endpoint']} lacks arrival or required time")
    margin = required - arrival if kind == "max" else arrival - required
    if abs(margin - slack) > SLACK_ROUNDING:
        raise BenchError(f"{label}: path to {fields['Endpoint']} has slack {slack:.4f} but "
                         f"required {required:.4f} and arrival {arrival:.4f}")
    if (slack > 0 and not met) or (slack < 0 and met):
        raise BenchError(f"{label}: slack {slack:.4f} is marked {'MET' if met else 'VIOLATED'}")

    return TimedPath(kind, checks[0], fields["Startpoint"], fields["Endpoint"],
                     fields["Path Group"], arrival, required, slack, met)


def parse_paths(lines, kind, label):
    if [line.strip() for line in body(lines)] == ["No paths found."]:
        raise BenchError(f"{label}: the {kind} report has no path")
    blocks = path_blocks(lines, f"{label} {kind} report")
    if not blocks:
        raise BenchError(f"{label}: the {kind} report has no path")
    return [parse_path(block, kind, f"{label} {kind} report") for block in blocks]


def worst(paths):
    """Least slack, the first listed among equals."""
    return min(paths, key=lambda path: path.slack)


def parse_worst(lines, label):
    values = {}
    for line in body(lines):
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER}|INF|-INF)", line.strip())
        if not match:
            raise BenchError(f"{label}: worst slack line does not parse: {line.strip()!r}")
        if "INF" in match[2]:
            raise BenchError(f"{label}: worst {match[1]} slack is {match[2]}, no path")
        values[match[1]] = float(match[2])
    for kind in ("max", "min"):
        if kind not in values:
            raise BenchError(f"{label}: no worst {kind} slack")
    return values


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def read_run(text, label):
    found = sections(text, label)
    parse_units(found["units"], label)
    clock = parse_clock(found["clock"], label)

    unannotated, partial = parse_annotation(found["annotation"], label)
    open_drivers = parse_open_drivers(found["open_drivers"], label)
    if partial:
        raise BenchError(f"{label}: drivers partly without parasitics: {', '.join(partial)}")
    wired = [name for name in unannotated if name not in open_drivers]
    if wired:
        raise BenchError(f"{label}: drivers without parasitics: {', '.join(wired)}")

    spares = []
    for what, items in parse_check_setup(found["check_setup"], label):
        others = [item for item in items if not item.startswith(SPARE_PREFIX)]
        if what not in SPARE_WARNINGS or others:
            listed = ", ".join(others or items)
            raise BenchError(f"{label}: check_setup lists {what}: {listed}")
        spares += [f"{item} ({what})" for item in items]

    worst_max = worst(parse_paths(found["max"], "max", label))
    worst_min = worst(parse_paths(found["min"], "min", label))
    reported = parse_worst(found["worst"], label)
    for path in (worst_max, worst_min):
        if abs(reported[path.kind] - path.slack) > SLACK_ROUNDING:
            raise BenchError(f"{label}: report_worst_slack gives {path.kind} "
                             f"{reported[path.kind]:.4f}, the path report {path.slack:.4f}")

    warnings = tuple(line.strip() for line in found["begin"] if line.startswith("Warning"))
    return Run(clock, worst_max, worst_min, tuple(spares), tuple(unannotated), warnings)


def require_min_met(run, label):
    path = run.worst_min
    if path.slack < 0 or not path.met:
        raise BenchError(f"{label}: {path.check} slack {path.describe()} is negative")


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def first_estimate(period_ns, slack_ns):
    """fmax in MHz from the clock period and the worst max slack."""
    shortest = period_ns - slack_ns
    if shortest <= 0:
        raise BenchError(f"period {period_ns:.4f} ns less worst slack {slack_ns:.4f} ns "
                         f"is not positive")
    return 1000.0 / shortest


def retimed_limit(period_ns):
    return RETIMED_SHARE * period_ns


def require_retimed(period_ns, slack_ns):
    limit = retimed_limit(period_ns)
    if abs(slack_ns) > limit:
        raise BenchError(f"retimed worst max slack {slack_ns:.4f} ns lies outside "
                         f"{limit:.4f} ns of zero at period {period_ns:.4f} ns")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def describe_run(corner, name, run):
    lines = [
        f"lag fmax: {corner} {name} run, period {run.clock.period:.4f} ns on port "
        f"{run.clock.port}, worst max slack {run.worst_max.describe()}",
        f"lag fmax: {corner} {name} run, worst min slack {run.worst_min.describe()}",
    ]
    if run.spares:
        lines.append(f"lag fmax: {corner} {name} run, check_setup lists spares only, "
                     f"{', '.join(run.spares)}")
    if run.open_drivers:
        lines.append(f"lag fmax: {corner} {name} run, {len(run.open_drivers)} drivers without "
                     f"parasitics, none with a net ({', '.join(run.open_drivers)})")
    for warning in run.warnings:
        lines.append(f"lag fmax: {corner} {name} run, while reading, {warning}")
    return lines


def bench(corner, inputs, work, say):
    """fmax in MHz, after both runs and every check."""
    work.mkdir(parents=True, exist_ok=True)
    say(f"lag fmax: {corner} top {inputs.top}, Liberty "
        f"{', '.join(shown(path) for path in inputs.liberty)}, netlist {shown(inputs.netlist)}")

    # Estimate at the SDC's period
    label = f"{corner} estimate run"
    estimate = read_run(run_sta(sta_script(inputs), work, "estimate"), label)
    for line in describe_run(corner, "estimate", estimate):
        say(line)
    require_min_met(estimate, label)

    fmax = round(first_estimate(estimate.clock.period, estimate.worst_max.slack), 2)
    say(f"lag fmax: {corner} first estimate {fmax:.2f} MHz from 1 / ({estimate.clock.period:.4f}"
        f" ns - {estimate.worst_max.slack:.4f} ns)")

    # Retimed at 1 / fmax
    label = f"{corner} retimed run"
    period = round(1000.0 / fmax, 4)
    script = sta_script(inputs, retime=(estimate.clock, period))
    retimed = read_run(run_sta(script, work, "retimed"), label)
    if abs(retimed.clock.period - period) > CLOCK_ROUNDING:
        raise BenchError(f"{label}: clock period is {retimed.clock.period:.6f} ns, "
                         f"not {period:.4f} ns")
    for line in describe_run(corner, "retimed", retimed):
        say(line)
    require_min_met(retimed, label)
    require_retimed(period, retimed.worst_max.slack)
    say(f"lag fmax: {corner} retimed slack {retimed.worst_max.slack:.4f} ns lies within "
        f"{retimed_limit(period):.4f} ns of zero")
    return fmax


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 benches/lag/fmax.py")
    parser.add_argument("--corner")
    parser.add_argument("--liberty", action="append", type=Path)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--spef", type=Path, default=SPEF)
    parser.add_argument("--sdc", type=Path, default=SDC)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)

    lines = []

    def say(line):
        print(line, flush=True)
        lines.append(line)

    work = None
    try:
        corner = corner_of(args.corner, environ)
        if args.work:
            work = args.work
        elif environ.get("SIGNOFF_DIR"):
            work = Path(environ["SIGNOFF_DIR"])
        else:
            work = WORK / corner
        liberty = tuple(args.liberty) if args.liberty else (corner_liberty(corner),)
        inputs = checked_inputs(Inputs(tuple(path.resolve() for path in liberty),
                                       args.netlist.resolve(), args.spef.resolve(),
                                       args.sdc.resolve(), args.top))
        fmax = bench(corner, inputs, work.resolve(), say)
    except (BenchError, OSError) as error:
        say(f"lag fmax: FAIL {error}")
        status = 1
    else:
        say(f"{FIGURE} = {fmax:.2f}")
        status = 0

    if work is not None and work.is_dir():
        (work / "fmax_report.txt").write_text("\n".join(lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
