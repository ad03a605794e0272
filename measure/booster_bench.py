import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "bench/stability.sp"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|singular matrix", re.M)
# A loop deck's transient operating point can stop before the 100 Mohm servos settle, so it is a failure there.
TRANSIENT_OP = re.compile(r"Transient op started")

# loop net, cascode whose gate it drives, booster family
LOOPS = [
    ("gate_n", "XM3", "nmos"),
    ("gate_p", "XM4", "nmos"),
    ("pgate_n", "XM5", "pmos"),
    ("pgate_p", "XM6", "pmos"),
]

# figure suffix, code source, mode source
CASES = [
    ("10b_code0", 0, 0),
    ("10b_code15", 1, 0),
    ("mon_code0", 0, 1),
    ("mon_code15", 1, 1),
]

SWEEP = "dec 40 10k 30g"

# node of the stability bench's network and the level that its servo gives it with both outputs at vcm
SERVO_LEVELS = [
    ("outp", "vcm"),
    ("outn", "vcm"),
    ("sum_p", "vcmi"),
    ("sum_n", "vcmi"),
    ("vcmfb", "vbpl"),
]


class BenchError(Exception):
    pass


# SUBCIRCUIT TEXT

def logical_lines(text):
    """Element lines with their continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def included_files(path, seen=None):
    """The file and every file that it includes, depth first."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = [(path, text)]
    for line in text.split("\n"):
        include = re.match(r"\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line, re.I)
        if include:
            found += included_files(path.parent / include[1], seen)
    return found


def subckt_text(netlist, name="ota"):
    """The lines of one subcircuit, read from the netlist or a file that it includes."""
    for path, text in included_files(netlist):
        lines, inside = [], False
        for line in logical_lines(text):
            words = line.split()
            if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
                inside = True
            if inside:
                lines.append(line)
                if words and words[0].lower() == ".ends":
                    return lines
        if inside:
            raise BenchError(f"subcircuit {name} in {path} has no .ends")
    raise BenchError(f"no subcircuit {name} in {netlist} or the files that it includes")


def probe_copy(lines, net, cascode, name="ota_probe"):
    """A copy of the cell with one net split at a 0 V source, the booster on one side and the cascode gate on the other.

    The copy also holds a 0 A current source on the booster side for the current injection. Both sources
    stay at zero in DC, so the operating point is that of the product cell."""
    header = lines[0].split()
    ports = [word.lower() for word in header[2:] if "=" not in word]
    if net in ports:
        raise BenchError(f"{net} is a port of {header[1]}, so it cannot be split inside the cell")
    gate_side = f"{net}_cascode"
    body, moved = [], 0
    for line in lines[1:-1]:
        words = line.split()
        if gate_side in (word.lower() for word in words):
            raise BenchError(f"net {gate_side} already exists in {header[1]}")
        if words and words[0].lower() == cascode.lower():
            if len(words) < 5 or words[2].lower() != net:
                raise BenchError(f"the gate of {cascode} is not on {net}")
            words[2] = gate_side
            line = " ".join(words)
            moved += 1
        body.append(line)
    if moved != 1:
        raise BenchError(f"{header[1]} has {moved} devices named {cascode}")
    return "\n".join([" ".join([header[0], name, *header[2:]]), *body,
                      f"Vbreak {gate_side} {net} dc 0 ac 0",
                      f"Ibreak 0 {net} dc 0 ac 0",
                      lines[-1].split()[0]]) + "\n"


# DECK

def network_lines(probe_name="ota_probe"):
    """The phi2 network of the stability bench, with its OTA replaced by the probe copy.

    The bench's break sources at the OTA outputs stay at zero (a short in series and an open in shunt),
    so the main loop is closed."""
    text = NETWORK.read_text()
    body, instances = [], 0
    for line in logical_lines(text)[1:]:
        words = line.split()
        if words and words[0].lower() == ".control":
            break
        if words and (words[0].lower() in (".lib", ".include", ".end") or re.match(r"\.param\s+vdd\s*=", line, re.I)):
            continue
        # The stability bench's seeds are its bias at tt. Each loop deck takes a full seed of its own
        # corner and case instead (seeds).
        if words and words[0].lower() == ".nodeset":
            continue
        if words and words[0].lower() == "xota":
            if words[-1].lower() != "ota":
                raise BenchError(f"XOTA in {NETWORK} is not an instance of ota")
            line = " ".join([*words[:-1], probe_name])
            instances += 1
        body.append(line)
    if instances != 1:
        raise BenchError(f"{NETWORK} has {instances} XOTA instances")
    return body


def control_lines(net, suffix, code, mode):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"alter vcode dc={code}",
            f"alter vmode dc={mode}",
            "alter @v.xota.vbreak[acmag]=1",
            "alter @i.xota.ibreak[acmag]=0",
            f"ac {SWEEP}",
            f"wrdata {net}_{suffix}_voltage.txt v(xota.{net}) v(xota.{net}_cascode)",
            "alter @v.xota.vbreak[acmag]=0",
            "alter @i.xota.ibreak[acmag]=1",
            f"ac {SWEEP}",
            f"wrdata {net}_{suffix}_current.txt i(v.xota.vbreak)",
            "quit", ".endc"]


def deck_text(header, netlist, probe, net, case, seed):
    suffix, code, mode = case
    return "\n".join([f"Booster loop at {net}, broken at the cascode gate, main loop closed in phi2, {suffix}",
                      f".include {header}", f".include {netlist}", probe.rstrip("\n"),
                      *network_lines(), *nodeset_lines(seed), *control_lines(net, suffix, code, mode),
                      ".end"]) + "\n"


# OPERATING-POINT SEED

def printed_nodes(path):
    """Node voltages from an op plot written by print all, device-internal nodes and branches left out."""
    values = {}
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0]:
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {words[0]} is {words[2]}")
        values[words[0].lower()] = value
    if not values:
        raise BenchError(f"{path} holds no node voltages")
    return values


def solve(folder, stem, title, body, cases):
    """The operating point of a deck in each of the cases, one print file a case.

    The point is the end of a 50 us transient from zero in steps of 10 ns. Newton's method from zero can
    end in NaN here, and ngspice's own transient fallback, run after the failed gmin and source stepping,
    stopped on a too small timestep."""
    control = [".control", "set num_threads=1", "optran 0 0 0 10n 50u 0"]
    for suffix, code, mode in cases:
        control += [f"alter vcode dc={code}", f"alter vmode dc={mode}", "op", f"print all > {stem}_{suffix}.txt"]
    deck = Path(folder) / f"{stem}.sp"
    deck.write_text("\n".join([title, *body, *control, "quit", ".endc", ".end"]) + "\n")
    run(folder, deck, transient=True)
    return {suffix: printed_nodes(Path(folder) / f"{stem}_{suffix}.txt") for suffix, _, _ in cases}


def grounded_sources(network):
    """Nodes that a voltage-like source of the network holds against ground, which take no seed."""
    held = set()
    for line in network:
        words = line.split()
        if len(words) > 2 and words[0][0].lower() in "vbe" and words[2] == "0":
            held.add(words[1].lower())
    return held


def seeds(folder, header, netlist, ota, extra):
    """A full operating point of the closed cell in each case, to seed the loop decks.

    From ngspice's default start the Newton search of a loop deck at ss 1.08 V 0 C can end in NaN, because
    the summing nodes have no DC path but the bench's 100 Mohm servos. The transient that ngspice falls
    back on can stop before those servos settle. The seed deck is the cell with the loop closed and its
    outputs, summing nodes and vcmfb held at the levels that the servos give them when the outputs sit at
    vcm, so that nothing in it is slower than the bias wake and a transient operating point is a settled
    one. Every node of its solution seeds the loop deck, which lets the held nodes go and must find its
    own point by Newton's method."""
    network = network_lines()
    header_words = ota[0].split()
    closed = "\n".join([*extra, " ".join([header_words[0], "ota_probe", *header_words[2:]]), *ota[1:]])
    holds = [f"Vhold_{node} {node} {level} 0" for node, level in SERVO_LEVELS]
    held = grounded_sources(network)
    body = [f".include {header}", f".include {netlist}", closed, *network, *holds]
    points = solve(folder, "booster_seed", "Closed cell with the servo nodes held", body, CASES)
    return {suffix: {name: value for name, value in point.items() if name not in held}
            for suffix, point in points.items()}


def nodeset_lines(seed):
    return [f".nodeset v({name})={value:.6g}" for name, value in sorted(seed.items())]


# LOOP GAIN

def read_complex(path, count):
    """Frequency and complex columns of a wrdata file written with one scale and vector names."""
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BenchError(f"{path} holds no sweep")
    freq, columns = [], [[] for _ in range(count)]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 1 + 2 * count:
            raise BenchError(f"{path}:{number}: {len(words)} columns, expected {1 + 2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        freq.append(values[0])
        for index in range(count):
            columns[index].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    return freq, columns


def loop_gain(booster, cascode, current):
    """Middlebrook's double injection at a series source from the cascode side (+) to the booster side (-).

    booster and cascode are the two node voltages with the voltage injected, current the source's current
    with 1 A injected into the booster side."""
    gains = []
    for v_booster, v_cascode, i_break in zip(booster, cascode, current):
        if v_cascode == 0 or i_break == 0:
            raise BenchError("a break node carries no signal")
        by_voltage = -v_booster / v_cascode
        by_current = (1 + i_break) / -i_break
        gains.append((by_voltage * by_current - 1) / (by_voltage + by_current + 2))
    return gains


def wrapped(degrees):
    return degrees - 360 * math.ceil((degrees - 180) / 360)


def margin(freq, gains):
    """Phase margin in degrees and unity-gain frequency in Hz.

    The margin is the angle between T and -1 where |T| crosses 1, taken at every crossing, rising or
    falling, and the worst one is kept. The unity-gain frequency is the highest at which |T| falls through 1.
    The phase is not unwrapped from DC, because the bench's DC servos can turn it by a whole cycle below
    the crossing at the low monitor-mode currents."""
    if len(freq) != len(gains) or len(freq) < 2:
        raise BenchError("the sweep has fewer than two points")
    if any(gain == 0 for gain in gains):
        raise BenchError("the loop gain is zero at a point of the sweep")
    if gains[0].real <= 0:
        raise BenchError(f"the loop gain at {freq[0]:.3g} Hz is {gains[0]:.3g}, so the loop is not negative feedback")
    magnitude = [20 * math.log10(abs(gain)) for gain in gains]
    margins, falling = [], None
    for index in range(1, len(freq)):
        before, after = magnitude[index - 1], magnitude[index]
        if (before > 0) == (after > 0):
            continue
        share = before / (before - after)
        span = math.log10(freq[index]) - math.log10(freq[index - 1])
        crossing = 10 ** (math.log10(freq[index - 1]) + share * span)
        start = math.degrees(cmath.phase(gains[index - 1]))
        step = wrapped(math.degrees(cmath.phase(gains[index])) - start)
        margins.append(180 - abs(wrapped(start + share * step)))
        if before > 0:
            falling = crossing
    if falling is None:
        raise BenchError(f"|T| does not fall through 1 between {freq[0]:.3g} Hz and {freq[-1]:.3g} Hz")
    return min(margins), falling


def worst(figures):
    """The least of the figures, with its name."""
    if not figures:
        raise BenchError("no figures to compare")
    name = min(figures, key=figures.get)
    return name, figures[name]


# RUNS

def schematic_cells(netlist):
    """The OTA's lines, and the includes that the network needs beyond the netlist.

    A drawn core reaches the netlist flat, with no ota or cmfb inside, so those two then come from their
    schematics and the loops are measured on the schematic OTA."""
    try:
        return subckt_text(netlist), []
    except BenchError:
        pass
    extra = []
    try:
        subckt_text(netlist, "cmfb")
    except BenchError:
        extra.append(f".include {ROOT / 'spice/cmfb.sp'}")
    return subckt_text(ROOT / "spice/ota.sp"), extra


def run(folder, deck, transient=False):
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {deck}") from None
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERRORS.search(done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on {deck}; see {log}")
    if not transient and TRANSIENT_OP.search(done.stdout + done.stderr):
        raise BenchError(f"the operating point of {deck} came from a transient; see {log}")


def simulate(folder, header, netlist, net, cascode, seeds):
    ota, extra = schematic_cells(netlist)
    probe = "\n".join([*extra, probe_copy(ota, net, cascode)])
    results = {}
    for case in CASES:
        suffix = case[0]
        deck = Path(folder) / f"booster_{net}_{suffix}.sp"
        seed = dict(seeds[suffix])
        seed[f"xota.{net}_cascode"] = seed[f"xota.{net}"]
        deck.write_text(deck_text(header, netlist, probe, net, case, seed))
        run(folder, deck)
        freq, (booster, cascode_side) = read_complex(Path(folder) / f"{net}_{suffix}_voltage.txt", 2)
        freq_current, (current,) = read_complex(Path(folder) / f"{net}_{suffix}_current.txt", 1)
        if freq != freq_current:
            raise BenchError(f"the two injections of {net} at {suffix} have different sweeps")
        try:
            results[suffix] = margin(freq, loop_gain(booster, cascode_side, current))
        except BenchError as error:
            raise BenchError(f"{net} at {suffix}: {error}") from None
    return results


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    points = seeds(folder, header, netlist, *schematic_cells(netlist))
    margins, unity = {}, {}
    for net, cascode, family in LOOPS:
        for suffix, (pm, ugf) in simulate(folder, header, netlist, net, cascode, points).items():
            margins[(family, f"{net}_{suffix}")] = pm
            unity[f"{net}_{suffix}"] = ugf
            print(f"pm_{net}_{suffix}_deg = {pm:.2f}")
            print(f"ugf_{net}_{suffix}_mhz = {ugf / 1e6:.1f}")
    for family in ("nmos", "pmos"):
        _, least = worst({key: value for key, value in margins.items() if key[0] == family})
        print(f"pm_{family}_deg = {least:.2f}")
    _, least = worst(margins)
    print(f"pm_min_deg = {least:.2f}")
    _, slowest = worst(unity)
    print(f"ugf_min_mhz = {slowest / 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError) as error:
        sys.exit(f"booster_bench: {error}")
