#!/usr/bin/env python3
# kavel-therm model bench

import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "model")]

import fit  # noqa: E402
import kt_read  # noqa: E402

TEMPS = (0, 15, 30, 50, 70, 85)
SUPPLIES = (1.62, 1.8, 1.98)
PTAT_TEMPS = tuple(range(0, 90, 5))
RING_STEPS = ("i93", "i100", "i107", "v-12", "v12")
RING_SETTLE = 15e-6
PERIODS = 20
LOAD_GUESS = 4.0           # the ring's pull on VREG over IU, before the ring bench has read it
RAIL_POINTS = 41
RAIL_GUESSED = (0.5, 2.0)  # the rail's first fit, about LOAD_GUESS, spans this range of the load
RAIL_WINDOW = (0.75, 1.33) # its final fit, about the ring's own load, spans this one
DRIFT_TOL = 1e-4           # a held operating point moves less than this over its transient
OUTPUT_NETS = ("xring.n1", "xring.n2", "ro")
WINDOW_S = 256 / 32768.0

SPICE_FAILED = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                          r"transient op|singular matrix|unable to open|no such command", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class BenchError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    return value * SUFFIX[match.group(2).lower()] if match.group(2) else value


# Netlist reading

def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise BenchError(f"unparsed subcircuit line {line!r}")
            current = words[1].lower()
            cells[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if not current:
                raise BenchError(".ends outside a subcircuit")
            current = None
        elif current:
            cells[current][1].append(line)
    if current:
        raise BenchError(f"subcircuit {current} has no .ends")
    return cells


def element_nodes(line):
    """Nodes of one element line: a subcircuit call or a two-terminal element."""
    words = line.split()
    if words[0][0] in "Xx":
        positional = [w for w in words[1:] if "=" not in w]
        return positional[:-1]
    return words[1:3]


def instances(body, blocks):
    """{instance: (block, {block port: parent net})} of the calls of blocks in a body."""
    found = {}
    for line in body:
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        positional = [w for w in words[1:] if "=" not in w]
        block = positional[-1].lower()
        if block in blocks:
            found[words[0].lower()] = (block, dict(zip(blocks[block][0], positional[:-1])))
    return found


def internal_nets(cells, block):
    ports, body = cells[block]
    nets = set()
    for line in body:
        nets.update(element_nodes(line))
    return {n for n in nets if n.upper() not in {p.upper() for p in ports}}


def wiring_caps(cells):
    """Capacitors of the core subcircuit: (name, net, net, farads)."""
    if "kt_core" not in cells:
        raise BenchError("the netlist holds no kt_core")
    caps = []
    for line in cells["kt_core"][1]:
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) != 4:
            raise BenchError(f"unparsed capacitor line {line!r}")
        caps.append((words[0], words[1], words[2], spice_number(words[3])))
    return caps


def ring_wiring(netlist_text, schematic_text, ring_blocks=("kt_ring", "kt_lshift")):
    """The core's wiring capacitors on ring and level-shifter nets, mapped to ring bench nodes.

    Returns (deck lines, fF on N1, N2 and RO, fF in all). Nets inside a ring block keep their
    flattened name (xring_n1 becomes xring.n1); the core's nets keep theirs, with VSS as ground
    and VDDB on VDD; a net of any other block goes to ground, since it holds a DC level."""
    cells = subcircuits(netlist_text)
    for block in ring_blocks:
        if block not in cells:
            raise BenchError(f"the netlist holds no {block}")
    core = subcircuits(schematic_text)
    if "kt_core" not in core:
        raise BenchError("the schematic holds no kt_core")
    nodes, ring_side = {}, set()
    calls = instances(core["kt_core"][1], {b: cells[b] for b in ring_blocks})
    if len(calls) != len(ring_blocks):
        raise BenchError(f"the schematic kt_core calls {len(calls)} of the blocks {ring_blocks}")
    for inst, (block, ports) in calls.items():
        for net in internal_nets(cells, block):
            name = f"{inst}_{net}".lower()
            nodes[name] = f"{inst}.{net}".lower()
            ring_side.add(name)
        ring_side.update(net.lower() for net in ports.values())
    supplies = {"vss": "0", "vreg": "vreg", "vdd": "vdd", "vddb": "vdd"}
    ring_side -= set(supplies)
    for net in ring_side - set(nodes):
        nodes[net] = net

    lines, outputs, total = [], 0.0, 0.0
    for name, a, b, farads in wiring_caps(cells):
        ends = [nodes.get(n.lower(), supplies.get(n.lower(), "0")) for n in (a, b)]
        if a.lower() not in ring_side and b.lower() not in ring_side:
            continue
        if farads < 0:
            raise BenchError(f"capacitor {name} is negative")
        total += farads
        if set(ends) & set(OUTPUT_NETS):
            outputs += farads
        if ends[0] != ends[1]:
            lines.append(f"CX{name} {ends[0]} {ends[1]} {farads!r}")
    return lines, outputs * 1e15, total * 1e15


# Decks

class Run:
    def __init__(self):
        try:
            self.dir = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff's setting {error} is missing or unread") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path} is missing")
        self.pdk = os.environ.get("PDK_ROOT", "")

    def path(self, name):
        return os.path.join(self.dir, name)

    def compose(self, bench, values=()):
        """A bench deck with the run's header and cells in place of its own includes."""
        with open(os.path.join(ROOT, "benches", bench + ".sp")) as fh:
            lines = fh.read().splitlines()
        out = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        for name, value in values:
            out += [f".param {name}={value!r}", f".csparam {name}={value!r}"]
        for line in lines[1:]:
            if re.match(r"\s*\.include\s+design/", line, re.I):
                continue
            out.append(line.replace("$PDK_ROOT", self.pdk))
        return "\n".join(out) + "\n"

    def spice(self, bench, values=()):
        deck = self.path(bench + ".sp")
        with open(deck, "w") as fh:
            fh.write(self.compose(bench, values))
        done = subprocess.run(["ngspice", "-b", deck], cwd=self.dir, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        with open(self.path(bench + ".log"), "w") as fh:
            fh.write(done.stdout)
        bad = [line.strip() for line in done.stdout.splitlines() if SPICE_FAILED.search(line)]
        if done.returncode or bad:
            raise BenchError(f"{bench}: ngspice failed ({'; '.join(bad[:2]) or 'exit code'}), "
                             f"see {self.path(bench + '.log')}")

    def load(self, name):
        try:
            return kt_read.load(self.path(name))
        except (kt_read.NoReading, ValueError) as error:
            raise BenchError(str(error)) from None


# Block benches

def ptat_bench(run):
    """PTAT outputs over temperature and supply: ({ring, rail}: [(temp_c, vdd, A)])."""
    run.spice("model_ptat", [("vdd", run.vdd)])
    points = {"ring": [], "rail": []}
    dc = {}
    for vdd in SUPPLIES:
        d = run.load(f"ptat_dc_{vdd:g}")
        temps = d["temp-sweep"]
        if [round(t, 6) for t in temps] != list(PTAT_TEMPS):
            raise BenchError(f"PTAT sweep at {vdd:g} V holds temperatures {temps}")
        if max(d["v(xstart.t)"]) > kt_read.KICK_OFF_V:
            raise BenchError(f"the start-up kick is on in the PTAT sweep at {vdd:g} V")
        for k, temp in enumerate(PTAT_TEMPS):
            points["ring"].append((temp, vdd, d["i(vmring)"][k]))
            points["rail"].append((temp, vdd, d["i(vmrail)"][k]))
            dc[(temp, vdd)] = d["i(vmring)"][k]

    # Check that each end's operating point holds through a transient
    for temp in (PTAT_TEMPS[0], PTAT_TEMPS[-1]):
        d = run.load(f"ptat_tran_{temp}")
        ring = d["i(vmring)"]
        if max(d["v(xstart.t)"]) > kt_read.KICK_OFF_V:
            raise BenchError(f"the start-up kick is on at {temp} degC")
        if abs(ring[-1] / ring[0] - 1) > DRIFT_TOL:
            raise BenchError(f"IU_RING moves from {ring[0]:g} to {ring[-1]:g} A at {temp} degC: "
                             "a false operating point")
        if (temp, run.vdd) in dc and abs(ring[-1] / dc[(temp, run.vdd)] - 1) > DRIFT_TOL:
            raise BenchError(f"the transient at {temp} degC ends away from the DC sweep")
    return points


def rail_bench(run, model):
    """VREG against the load: [(temp_c, vdd, load, vreg)]."""
    values = [("vdd", run.vdd)]
    loads = [LOAD_GUESS * fit.ptat_current(model["ring_source"], t, v) for t in TEMPS for v in SUPPLIES]
    low, high = 0.5 * min(loads), 2.0 * max(loads)
    step = (high - low) / (RAIL_POINTS - 1)
    values += [("load_lo", low), ("load_hi", high + 0.5 * step), ("load_step", step)]
    for temp in TEMPS:
        for vdd in SUPPLIES:
            values.append((f"rail_{temp}v{round(100 * vdd)}",
                           fit.ptat_current(model["rail_source"], temp, vdd)))
    run.spice("model_rail", values)
    points = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            d = run.load(f"rail_{temp}_{round(100 * vdd)}")
            sweep = d[next(iter(d))]
            if len(sweep) != RAIL_POINTS:
                raise BenchError(f"rail sweep at {temp} degC, {vdd:g} V holds {len(sweep)} points")
            points += [(temp, vdd, load, vreg) for load, vreg in zip(sweep, d["v(vreg)"])]
    return points


def rail_window(points, centre, window):
    """The rail points within a window of loads about centre(temp_c, vdd)."""
    kept = [p for p in points if window[0] <= p[2] / centre(p[0], p[1]) <= window[1]]
    if len(kept) < len(points) // 8:
        raise BenchError("the rail sweep hardly covers the ring's load")
    return kept


def ring_point(run, name, iu):
    """Frequency over whole periods after settling, and the mean load over them."""
    d = run.load(name)
    t, osc = d["time"], d["v(osc)"]
    edges = [x for x in kt_read.rising(t, osc) if x >= RING_SETTLE]
    if len(edges) < PERIODS + 1:
        raise BenchError(f"{name}: {max(len(edges) - 1, 0)} whole periods after settling, "
                         f"fewer than {PERIODS}")
    try:
        freq = kt_read.freq(t, osc, RING_SETTLE, t[-1], name)
        load = kt_read.mean(t, d["i(vmreg)"], edges[0], edges[-1])
    except kt_read.NoReading as error:
        raise BenchError(str(error)) from None
    if not iu < load < 50 * iu:
        raise BenchError(f"{name}: the ring's load {load:g} A is out of reach of IU {iu:g} A")
    return freq, load


def ring_bench(run, model, wiring):
    """The ring about its operating point: [(temp_c, iu, vreg, freq, load)]."""
    with open(run.path("ring_wiring.sp"), "w") as fh:
        fh.write("* wiring capacitors of the extracted kt_core on ring and level shifter nets\n")
        fh.write("".join(line + "\n" for line in wiring))
    values = [("vdd", run.vdd)]
    centre = {}
    for temp in TEMPS:
        iu = fit.ptat_current(model["ring_source"], temp, run.vdd)
        vreg = fit.rail_voltage(model["rail"], temp, run.vdd, LOAD_GUESS * iu)
        centre[temp] = (iu, vreg)
        values += [(f"iu_{temp}", iu), (f"vreg_{temp}", vreg)]
    run.spice("model_ring", values)
    points = []
    for temp in TEMPS:
        iu0, vreg0 = centre[temp]
        for step in RING_STEPS:
            iu = iu0 * int(step[1:]) / 100 if step[0] == "i" else iu0
            vreg = vreg0 + int(step[1:]) / 1000 if step[0] == "v" else vreg0
            freq, load = ring_point(run, f"ring_{temp}_{step}", iu)
            points.append((temp, iu, vreg, freq, load))
    return points


def core_bench(run):
    """The drawn core: {temp_c: (freq, mean VREG)}."""
    run.spice("model_core", [("vdd", run.vdd)])
    found = {}
    for temp in TEMPS:
        name = f"core_{temp}"
        try:
            freq = kt_read.periods_f(run.path(name), kt_read.SETTLE, PERIODS, f"core at {temp} degC")
            d = kt_read.load(run.path(name))
            edges = [x for x in kt_read.rising(d["time"], d["v(osc)"]) if x >= kt_read.SETTLE]
            vreg = kt_read.mean(d["time"], d["v(vreg)"], edges[0], edges[-1])
        except kt_read.NoReading as error:
            raise BenchError(str(error)) from None
        found[temp] = (freq, vreg)
    return found


# The model in Icarus

CONVERSION = re.compile(r"^conversion temp_c=(\S+) vdd_v=(\S+) count=(\d+) freq_hz=(\S+) osc_hz=(\S+) "
                        r"vreg_v=(\S+) iu_a=(\S+) iu_rail_a=(\S+) iload_a=(\S+)$")


def run_model(folder, params, points):
    """Conversions of kt_ctrl on the model: [{temp_c, vdd_v, count, freq_hz, ...}], one a point."""
    folder = os.path.abspath(folder)
    with open(os.path.join(folder, "model_points.txt"), "w") as fh:
        fh.write("".join(f"{t!r} {v!r}\n" for t, v in points))
    include = os.path.dirname(os.path.abspath(params))
    if os.path.basename(params) != "kt_model_params.svh":
        raise BenchError(f"{params}: the model includes kt_model_params.svh")
    image = os.path.join(folder, "kt_model_tb.vvp")
    sources = [os.path.join(ROOT, p) for p in ("model/kt_model_tb.sv", "model/kt_core_model.sv",
                                                "rtl/kt_ctrl.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", include,
                            "-s", "kt_model_tb", "-o", image] + sources,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed: {build.stdout.strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", image, f"+points={os.path.join(folder, 'model_points.txt')}"],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "kt_model_tb.log"), "w") as fh:
        fh.write(done.stdout)
    rows = []
    for line in done.stdout.splitlines():
        match = CONVERSION.match(line.strip())
        if match:
            names = ("temp_c", "vdd_v", "count", "freq_hz", "osc_hz", "vreg_v", "iu_a",
                     "iu_rail_a", "iload_a")
            rows.append({n: (int(v) if n == "count" else float(v)) for n, v in zip(names, match.groups())})
    if done.returncode or "failures = 0" not in done.stdout.splitlines() or len(rows) != len(points):
        tail = " | ".join(done.stdout.strip().splitlines()[-3:])
        raise BenchError(f"the model bench failed ({len(rows)} of {len(points)} conversions): {tail}")
    for row, (temp, vdd) in zip(rows, points):
        if abs(row["temp_c"] - temp) > 1e-3 or abs(row["vdd_v"] - vdd) > 1e-3:
            raise BenchError(f"conversion at {row['temp_c']} degC, {row['vdd_v']} V is not the "
                             f"point asked for ({temp} degC, {vdd} V)")
        if abs(row["osc_hz"] / row["freq_hz"] - 1) > 1e-6:
            raise BenchError(f"the model's OSC runs at {row['osc_hz']} Hz, not its {row['freq_hz']} Hz")
    return rows


def main():
    start = os.times()
    run = Run()
    with open(run.netlist) as fh:
        netlist = fh.read()
    with open(os.path.join(ROOT, "design", "kt_core.sp")) as fh:
        schematic = fh.read()
    wiring, added, added_total = ring_wiring(netlist, schematic)

    # Fit the PTAT source and the rail
    model = {}
    ptat = ptat_bench(run)
    model["ring_source"] = fit.fit_ptat(ptat["ring"], "IU_RING")
    model["rail_source"] = fit.fit_ptat(ptat["rail"], "IU_RAIL")
    rail = rail_bench(run, model)
    guess = lambda t, v: LOAD_GUESS * fit.ptat_current(model["ring_source"], t, v)
    model["rail"] = fit.fit_rail(rail_window(rail, guess, RAIL_GUESSED), "rail", tol=None)

    # Fit the ring, then the rail again about the ring's own load
    model["ring"] = fit.fit_ring(ring_bench(run, model, wiring), "ring")
    load = lambda t, v: fit.operating_point(model, t, v)[3]
    model["rail"] = fit.fit_rail(rail_window(rail, load, RAIL_WINDOW), "rail")

    params = run.path("kt_model_params.svh")
    fit.write_params(params, model, run.corner, run.process, run.vdd)
    rows = run_model(run.dir, params, [(float(t), run.vdd) for t in TEMPS])
    for row in rows:
        iu, vreg, freq, _ = fit.operating_point(model, row["temp_c"], row["vdd_v"])
        if abs(row["freq_hz"] / freq - 1) > 1e-7 or abs(row["vreg_v"] - vreg) > 1e-7:
            raise BenchError(f"the model at {row['temp_c']} degC solves to {row['freq_hz']} Hz, "
                             f"{row['vreg_v']} V; the fit gives {freq} Hz, {vreg} V")
        if abs(row["count"] - row["freq_hz"] * WINDOW_S) > 1:
            raise BenchError(f"COUNT {row['count']} at {row['temp_c']} degC against "
                             f"{row['freq_hz'] * WINDOW_S:.2f} periods in the window")

    core = core_bench(run)
    used = [a - b for a, b in zip(os.times(), start)]

    for row, temp in zip(rows, TEMPS):
        print(f"f_model_khz = {row['freq_hz'] / 1e3:.4f}")
        print(f"f_core_khz = {core[temp][0] / 1e3:.4f}")
    for row, temp in zip(rows, TEMPS):
        print(f"vreg_model_v = {row['vreg_v']:.5f}")
        print(f"vreg_core_v = {core[temp][1]:.5f}")
    for row, temp in zip(rows, TEMPS):
        print(f"error_pct = {100 * (row['freq_hz'] / core[temp][0] - 1):.4f}")
    for row, temp in zip(rows, TEMPS):
        print(f"vreg_err_mv = {1e3 * (row['vreg_v'] - core[temp][1]):.4f}")
    print(f"added_ff = {added:.3f}")
    print(f"added_total_ff = {added_total:.3f}")
    print(f"fit_iu_pct = {100 * model['ring_source']['worst']:.4f}")
    print(f"fit_rail_mv = {1e3 * model['rail']['worst']:.4f}")
    print(f"fit_freq_pct = {100 * model['ring']['worst_f']:.4f}")
    print(f"fit_load_pct = {100 * model['ring']['worst_load']:.4f}")
    print(f"cpu_s = {used[2] + used[3] + used[0] + used[1]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
