"""Design records outside CI"""

import argparse
import math
import os
import re
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_CONFIG = "signoff/hiprailbuffer.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PROBE = re.compile(r"^\s*(@[\w.]+\[\w+\]|v\([\w.]+\))\s*=\s*(\S+)\s*$")
VERDICT = re.compile(r"^row (\w+), (met|missed)([^:]*): (.*)$")
FAILURE = re.compile(r"^(error\b|.*\berror:|.*simulation interrupted|.*simulation\(s\) aborted"
                     r"|.*timestep too small|.*singular matrix)", re.IGNORECASE)
NETLIST_NOTE = re.compile(r"^Not a sign-off\. (.*?)(; runs in .*)?$")


class LogError(Exception):
    """A simulation log that is missing, failed or can't be read"""


class ConfigError(Exception):
    """A configuration that is missing, garbled or lacks what the records need"""


def progress(text):
    print(text, flush=True)


# Simulation logs

def read_log(path):
    """Return the text of an ngspice log, or raise LogError."""
    if not os.path.isfile(path):
        raise LogError(f"no log {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise LogError(f"empty log {path}")
    for line in text.splitlines():
        if FAILURE.match(line.strip()):
            raise LogError(f"{path}: {line.strip()}")
    return text


def number(text, where):
    """Read one printed number, which must be finite."""
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"{where}: {text}")
    return value


def printed(text, pattern, where):
    """Every line of a log that matches pattern, as {name: number}, the last one under each name."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            found[match.group(1)] = number(match.group(2), f"{where}, {match.group(1)}")
    return found


def figures(text, where="log"):
    """Every 'name = number' line of a log."""
    return printed(text, FIGURE, where)


def probes(text, where="log"):
    """Every printed device quantity (@...[name]) and node voltage (v(...)), keyed in lower case."""
    return {name.lower(): value for name, value in printed(text, PROBE, where).items()}


# Verdicts printed by signoff

def verdicts(stdout):
    """Row verdicts of one signoff sim, as {row: 'met' or 'missed'}."""
    found = {}
    for line in stdout.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def verdict_phrases(stdout):
    """The verdicts as signoff words them, such as 'met on the schematic'."""
    found = set()
    for line in stdout.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            found.add((match.group(2) + match.group(3)).strip())
    return found


def netlist_note(stdout):
    """What signoff says it simulated, such as 'Schematic of hiprailbuffer_bias, hiprailbuffer_core'."""
    for line in stdout.splitlines():
        match = NETLIST_NOTE.match(line.strip())
        if match:
            return match.group(1).strip()
    return None


# Statistics

def statistics(values):
    """Mean, sample sigma (n - 1), least and greatest of at least two values."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} values are too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "min": min(values), "max": max(values)}


def regularized_gamma(shape, x):
    """P(shape, x), the regularized lower incomplete gamma function."""
    if shape <= 0 or x < 0:
        raise ValueError(f"P({shape}, {x}) is undefined")
    if x == 0:
        return 0.0
    front = math.exp(shape * math.log(x) - x - math.lgamma(shape))

    # Sum the series below shape + 1, where it converges fast
    if x < shape + 1:
        term = total = 1.0 / shape
        for step in range(1, 10000):
            term *= x / (shape + step)
            total += term
            if abs(term) < 1e-16 * total:
                return front * total
        raise ArithmeticError(f"P({shape}, {x}): the series did not converge")

    # Evaluate the continued fraction of Q above it (modified Lentz)
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for step in range(1, 10000):
        a = -step * (step - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        fraction *= d * c
        if abs(d * c - 1) < 1e-16:
            return 1 - front * fraction
    raise ArithmeticError(f"P({shape}, {x}): the continued fraction did not converge")


def chi_square_quantile(probability, freedom):
    """The x at which the chi-square distribution of this many degrees of freedom reaches probability."""
    if not 0 < probability < 1:
        raise ValueError(f"probability {probability} is not between 0 and 1")
    if freedom < 1:
        raise ValueError(f"{freedom} degrees of freedom")

    # Bracket the quantile, then bisect the distribution function
    low, high = 0.0, float(freedom)
    while regularized_gamma(freedom / 2, high / 2) < probability:
        low, high = high, 2 * high
    for _ in range(200):
        middle = (low + high) / 2
        if regularized_gamma(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
        if high - low < 1e-10 * high:
            break
    return (low + high) / 2


def sigma_interval(sigma, count, confidence=0.95):
    """Confidence interval of a normal population's sigma from the sample sigma of count values."""
    if count < 2:
        raise ValueError(f"{count} values are too few for a sigma")
    if sigma < 0:
        raise ValueError(f"sigma {sigma} is negative")
    tail = (1 - confidence) / 2
    freedom = count - 1
    return (sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


def worst(cases, sense):
    """The (key, value) pair that is worst, the least for 'min' figures and the greatest for 'max'."""
    if sense not in ("min", "max"):
        raise ValueError(f"unknown sense {sense}")
    if not cases:
        raise ValueError("nothing to pick from")
    pick = min if sense == "min" else max
    return pick(cases, key=lambda case: case[1])


def worst_by_group(cases, sense):
    """The worst (key, value) of each group, from (group, key, value) triples, groups in first-seen order."""
    groups = {}
    for group, key, value in cases:
        groups.setdefault(group, []).append((key, value))
    return {group: worst(pairs, sense) for group, pairs in groups.items()}


def ratio_within(value, typical, tolerance):
    """The ratio of a value to its typical value, and whether it lies within the fractional tolerance."""
    if not typical > 0:
        raise ValueError(f"typical value {typical} is not positive")
    if value < 0:
        raise ValueError(f"value {value} is negative")
    ratio = value / typical
    return ratio, abs(ratio - 1) <= tolerance


# Operating point

def drain_source(polarity, drain, source):
    """VDS of an NMOS or VSD of a PMOS from its node voltages, positive in normal use."""
    if polarity == "nmos":
        return drain - source
    if polarity == "pmos":
        return source - drain
    raise ValueError(f"unknown polarity {polarity}")


def gate_source(polarity, gate, source):
    """VGS of an NMOS or VSG of a PMOS."""
    return drain_source(polarity, gate, source)


def saturation_margin_mv(polarity, drain, source, vdsat):
    """VDS - VDSAT in mV, from node voltages and the model's VDSAT (given positive for both types)."""
    if vdsat < 0:
        raise ValueError(f"VDSAT {vdsat} is negative; the model gives it positive for both types")
    return 1000 * (drain_source(polarity, drain, source) - vdsat)


# Configurations

def project_path(path, root=ROOT):
    """A configuration's path relative to the project, given from the project or from the working folder."""
    if os.path.isabs(path):
        return os.path.relpath(path, root)
    if os.path.exists(os.path.join(root, path)) or not os.path.exists(path):
        return os.path.normpath(path)
    return os.path.relpath(os.path.abspath(path), root)


def read_config(path, root=ROOT, within=()):
    """A configuration with the files that it includes added in, as signoff reads it."""
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise ConfigError(f"no configuration {path}" + (f", included by {within[-1]}" if within else ""))
    try:
        with open(full, "rb") as handle:
            settings = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path} is not valid TOML: {error}") from None
    includes = settings.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(include, str) for include in includes):
        raise ConfigError(f"{path}: include must name a file or a list of files")
    merged = {}
    for include in includes:
        if include in within + (path,):
            raise ConfigError(f"{path} includes {include} in a loop")
        add_settings(merged, read_config(include, root, within + (path,)))
    add_settings(merged, settings)
    return merged


def add_settings(into, extra):
    """Add one file's settings to another's: arrays of tables add up and tables merge."""
    for key, value in extra.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            add_settings(into[key], value)
        else:
            into[key] = value


def read_corners(settings, path):
    """The corners of a configuration, each with its name, process, supply and temperature."""
    corners = settings.get("corner", [])
    if not isinstance(corners, list) or not corners:
        raise ConfigError(f"{path} has no [[corner]]")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise ConfigError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
    return corners


class Variant:
    """One variant of the buffer, as its sign-off configuration gives it

    A variant with its schematics in circuit/NAME/ writes its pages to doc/NAME/, runs in build/NAME/
    and takes its crossings from records/crossings_NAME.toml. The one in circuit/ uses doc/, build/
    and records/crossings.toml.
    """

    def __init__(self, config, root=ROOT):
        self.root = root
        self.config = project_path(config, root)
        self.settings = read_config(self.config, root)
        self.name = self.settings.get("name", os.path.basename(self.config).removesuffix(".toml"))
        corners = read_corners(self.settings, self.config)
        self.corners = [corner["name"] for corner in corners]
        self.corner_settings = {corner["name"]: corner for corner in corners}

        # Take the one corner of typical process
        typical = [corner["name"] for corner in corners if corner["process"] == "tt"]
        if len(typical) != 1:
            raise ConfigError(f"{self.config} has {len(typical)} corners with process tt, "
                              "and the records need exactly one typical corner")
        self.typical = typical[0]

        # Place the pages, runs and crossings after the circuit folder
        schematic = self.settings.get("library", {}).get("schematic")
        if not isinstance(schematic, str) or "{cell}" not in schematic:
            raise ConfigError(f"{self.config} has no [library] schematic with {{cell}} in it")
        self.schematic_pattern = schematic
        self.circuit = os.path.normpath(os.path.dirname(schematic))
        folder = os.path.relpath(self.circuit, "circuit")
        if folder.startswith(".."):
            raise ConfigError(f"{self.config} takes its schematics from {self.circuit}, outside circuit/")
        self.folder = "" if folder == "." else folder
        self.pages = os.path.join("doc", self.folder) if self.folder else "doc"
        self.build = os.path.join("build", self.folder) if self.folder else "build"
        self.work = os.path.join(root, self.build, "records")
        self.drawn = any(isinstance(cell, dict) and cell.get("layout") for cell in self.settings.get("cell", []))
        self.crossings = (f"records/crossings_{self.folder.replace(os.sep, '_')}.toml" if self.folder
                          else "records/crossings.toml")
        self._crossing_settings = None

    @property
    def slow_cold(self):
        """The ss corner at the lowest temperature, and at the lowest supply among those."""
        slow = [self.corner_settings[name] for name in self.corners if self.corner_settings[name]["process"] == "ss"]
        if not slow:
            raise ConfigError(f"{self.config} has no corner with process ss")
        return min(slow, key=lambda corner: (corner["temp"], corner["vdd"]))["name"]

    def crossing_settings(self):
        """The settings of the crossings configuration, read once."""
        if self._crossing_settings is None:
            settings = read_config(self.crossings, self.root)
            read_corners(settings, self.crossings)
            library = settings.get("library", {}).get("schematic")
            if library != self.schematic_pattern:
                raise ConfigError(f"{self.crossings} takes its schematics from {library}, "
                                  f"{self.config} from {self.schematic_pattern}")
            self._crossing_settings = settings
        return self._crossing_settings

    @property
    def crossing_corners(self):
        """The corners that the crossings configuration adds to the locked ones."""
        return [corner["name"] for corner in self.crossing_settings()["corner"] if corner["name"] not in self.corners]

    @property
    def all_corners(self):
        return self.corners + self.crossing_corners

    def bench_deck(self, bench):
        """The deck of a bench as the crossings configuration names it."""
        decks = [entry.get("deck") for entry in self.crossing_settings().get("bench", []) if entry.get("name") == bench]
        if len(decks) != 1 or not decks[0]:
            raise ConfigError(f"{self.crossings} has no single deck for the bench {bench}")
        return decks[0]

    def schematic(self, cell):
        return self.schematic_pattern.format(cell=cell)

    def command(self, target):
        """The make command that writes a record of this variant."""
        if self.config == DEFAULT_CONFIG:
            return f"make {target}"
        return f"make {target} CONFIG={self.config}"

    def page(self, name):
        return os.path.join(self.pages, name)


def argument_parser(description):
    """An argument parser that takes the configuration and a dry listing."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("config", help=f"sign-off configuration of the variant, such as {DEFAULT_CONFIG}")
    parser.add_argument("--list", action="store_true", help="print the runs and stop")
    return parser


def variant_of(parser, config):
    """The variant of a configuration, or stop with the parser's message."""
    try:
        return Variant(config)
    except ConfigError as error:
        parser.error(str(error))


def bench_circuit(source, root=ROOT):
    """The lines of a bench's deck after its title and before its control section, or raise ConfigError.
    A record that adds its own control lines to them runs the bench's circuit as it stands."""
    try:
        with open(os.path.join(root, source)) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ConfigError(f"no deck {source}: {error}") from None
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not ends:
        raise ConfigError(f"{source} has no .control section")
    return lines[1:ends[0]]


def instance_nets(lines, instance, ports):
    """The nets on the ports of a deck's one instance line of this name, as {port: net}, or raise ConfigError."""
    found = [line.split() for line in lines if line.split()[:1] and line.split()[0].upper() == instance.upper()]
    if len(found) != 1 or len(found[0]) != len(ports) + 2:
        raise ConfigError(f"the deck has {len(found)} {instance} lines, or one that does not fit {len(ports)} ports")
    return dict(zip(ports, (word.lower() for word in found[0][1:-1])))


def start(description, plan, arguments=None, options=None):
    """Parse a record's command line, read its variant and plan its runs, or stop with the parser's message.
    options, where given, adds the record's own options to the parser."""
    parser = argument_parser(description)
    if options:
        options(parser)
    chosen = parser.parse_args(arguments)
    variant = variant_of(parser, chosen.config)
    try:
        planned = plan(variant)
    except ConfigError as error:
        parser.error(str(error))
    return parser, chosen, variant, planned


def volts(value):
    """A supply as the pages write it, such as 1.14 or 3.0."""
    text = f"{value:.2f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def spelled(count):
    """A small count in words, as the pages write it."""
    words = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve"]
    return words[count] if 0 <= count < len(words) else str(count)


# Limits

def row_applies(row, corner, load=None):
    """Whether a limits row states this corner and load; signoff sim judges it anyway."""
    corners = row.get("corners")
    if corners and corner not in corners:
        return False
    loads = row.get("at", {}).get("cload")
    if loads is not None and load is not None:
        if isinstance(loads, str):
            loads = [loads]
        if load not in loads:
            return False
    return True


# signoff

def simulate(bench, corner, out, config, at=None, samples=None, schematic=False, root=ROOT):
    """Run one bench through signoff sim on one core, in the project at root, and return its exit code and output."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", out]
    for setting in ([at] if isinstance(at, str) else at or []):
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    output = result.stdout + result.stderr
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "signoff.out"), "w") as handle:
        handle.write(output)
    return result.returncode, output


def run_bench(bench, corner, out, config, at=None, log="run.log", schematic=False, root=ROOT):
    """Run one bench at one corner and read the figures of its nominal run.

    Returns signoff's exit code and output, the run folder, the figures, and why the run
    failed (None when it did not).
    """
    code, output = simulate(bench, corner, out, config, at=at, schematic=schematic, root=root)
    result = {"code": code, "output": output, "folder": None, "figures": {}, "failed": None}
    folders = [path for name, path in run_folders(out, bench).items() if sample_number(name) is None]
    if len(folders) != 1:
        result["failed"] = f"{len(folders)} run folders; signoff: {last_line(output)}"
        return result
    result["folder"] = folders[0]
    try:
        result["figures"] = figures(read_log(os.path.join(folders[0], log)), folders[0])
    except LogError as error:
        result["failed"] = str(error)
    return result


def run_folders(out, bench):
    """The run folders of one bench in an out folder, by name (CORNER, CORNER_cload_100p, CORNER_sample_3)."""
    folder = os.path.join(out, "spec", bench)
    if not os.path.isdir(folder):
        return {}
    return {name: os.path.join(folder, name) for name in sorted(os.listdir(folder))
            if os.path.isdir(os.path.join(folder, name))}


def sample_number(name):
    """The sample of a run folder's name, or None for the nominal run."""
    match = re.search(r"_sample_(\d+)$", name)
    return int(match.group(1)) if match else None


def last_line(output):
    lines = [line for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# Pages

def revision():
    """The commit of the worktree, marked when circuit/, benches/ or records/ differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "circuit", "benches", "records"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes in circuit/, benches/ or records/" if changed else "")


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def table(header, rows):
    """A reStructuredText simple table."""
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append("  ".join((cell or "-").ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def failed_section(cases):
    """A table of the runs that did not complete, or nothing when every run did."""
    failed = [case for case in cases if case["failed"]]
    if not failed:
        return ""
    text = "\n" + heading("Failed runs", "-") + "\n"
    return text + table(["Bench", "Corner", "Load", "Reason"],
                        [[case["bench"], case["corner"], case["load"] or "-", case["failed"]] for case in failed])


def write_page(variant, name, text):
    page = variant.page(name)
    path = os.path.join(variant.root, page)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    progress(f"wrote {page}")


def fmt(value, digits=4):
    """A figure to four significant digits, or 'missing'."""
    if value is None:
        return "missing"
    return f"{value:.{digits}g}"


def exit_status(problems):
    """Print what could not be measured and return the exit code."""
    if problems:
        progress(f"{len(problems)} figure(s) or run(s) missing or failed:")
        for problem in problems:
            progress(f"  {problem}")
        return 1
    return 0
