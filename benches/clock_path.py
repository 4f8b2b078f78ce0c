import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sim import ROOT, BenchError, rails, run  # noqa: E402
from fixtures import driver  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.load import fundamental_admittance  # noqa: E402
from measure.wave import crossings, read_wrdata  # noqa: E402

# Solver of every clock-path run. The ring's frequency and locked phase must hold against a
# 2 ps maximum step before any of these is changed (tool notes). The sparse solver, because KLU's
# gmin stepping fails on this deck and its fallbacks once left the ring latched at ss_cold.
SOLVER = {"options": "reltol=1e-3", "step": 2e-12, "max_step": 20e-12}

SEED = 0x7F
LAUNCH = 5e-9             # first driver edge; the ring leaves its operating point before it


def slice_wire_loads(path=ROOT / "blocks" / "rx_slice.sp"):
    """{net: farads} of the estimated wire loads that rx_slice and rx_bank put on their nets."""
    loads = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 4 and fields[0].lower().startswith("cw_"):
            value = fields[3].lower()
            scale = {"f": 1e-15, "p": 1e-12}.get(value[-1])
            if scale is None:
                raise BenchError(f"{path}: wire load {fields[0]} = {fields[3]} is not in fF or pF")
            loads[fields[1]] = float(value[:-1]) * scale
    return loads


# The decks without rx_slice load their nets as rx_slice does
SLICE_LOADS = slice_wire_loads()
CTLE_WIRE = SLICE_LOADS["cp"]
PHASE_WIRE = SLICE_LOADS["ph0p"]
CLOCK_WIRE = SLICE_LOADS["clk_e"]
EDGE_NETS = ["early", "ib_ctle", "ib_comp", "ib_pulse", "ib_ring", "ib_buf"]
CLOCK_NETS = ["clk_fix", "clk2", "clk_sym", "clk_word"]
# Input capacitance of one slicer clocked at 625 MHz, at a 1.2 V input common mode
# (notes/clock-lock-bench-slicer-load.md)
SLICER_INPUT = {"tt": 3.35e-15, "ss_hot": 3.17e-15, "ss_cold": 3.34e-15, "ff_cold": 3.51e-15}
PHASES = ["ph0p", "ph0n", "ph45p", "ph45n", "ph90p", "ph90n", "ph135p", "ph135n"]
CODE_WIDTHS = {"ring": 9, "inj": 4, "pw": 3, "pdtrim": 4, "sel": 3, "fine": 3}

FREE_DETUNE = 0.03        # data rate below the baud in the free-running runs
FREE_FROM = 22e-9         # the ring's swing loop settles in about 20 ns
FREE_STOP = 40e-9
LOAD_STOP = 31e-9
SEARCH_STEPS = 6
BRACKET = (120, 320)      # the 625 MHz codes lie between 138 and 297 at the four corners


# DECK

def subckt(cells, name):
    """(ports, body lines) of subcircuit `name` in the cells text or in the files that it includes."""
    texts = [cells] + [Path(path).read_text() for path in re.findall(r"^\.include\s+(\S+)", cells, re.M | re.I)]
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", joined, re.M | re.I | re.S)
        if match:
            ports = [port for port in match.group(1).split() if "=" not in port]
            return ports, [line.split(";")[0] for line in match.group(2).splitlines()]
    raise BenchError(f"no subcircuit {name} in the cells")


def subckt_ports(cells, name):
    """Port names of subcircuit `name` in the cells text or in the files that it includes."""
    return subckt(cells, name)[0]


def instance(cells, label, name, nets):
    """An instance line wired by port name, so that a block's port order can change freely."""
    ports = subckt_ports(cells, name)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{label}: ports {', '.join(missing)} of {name} are not wired")
    return f"{label} {' '.join(nets[port] for port in ports)} {name}"


def bus(prefix, value, width):
    """Code bits prefix{width-1}..prefix0 tied to the rails."""
    return dict(zip((f"{prefix}{bit}" for bit in range(width - 1, -1, -1)), rails(value, width).split()))


def bias_instance(cells):
    """The bias block fed from iref, every output on a net of its own name."""
    outputs = ["ib_ctle", "ib_comp", "ib_pulse", "ib_ring", "ib_buf"] + [f"ib_th{k}" for k in range(6)]
    return instance(cells, "xbias", "bias", {"iref": "iref", **{name: name for name in outputs},
                                             "vdd": "vdd", "vss": "0"})


def wire_loads(nets):
    """Capacitor lines for the nets that rx_slice loads, as it loads them."""
    missing = [net for net in nets if net not in SLICE_LOADS]
    if missing:
        raise BenchError(f"rx_slice carries no wire load on {', '.join(missing)}")
    return [f"cw_{net} {net} 0 {SLICE_LOADS[net]:.3e}" for net in nets]


def clock_instances(cells, sel, fine):
    """clk_buf at sel and fine, clk_div behind clk_fix, and the routing on clk_e and clk_o."""
    supply = {"vdd": "vdd", "vss": "0"}
    return [
        instance(cells, "xbuf", "clk_buf", {
            **{phase: phase for phase in PHASES}, **bus("sel", sel, 3), **bus("fine", fine, 3),
            "ibias": "ib_buf", "clk_e": "clk_e", "clk_o": "clk_o", "clk_fix": "clk_fix", **supply}),
        instance(cells, "xdiv", "clk_div", {"clk": "clk_fix", "clk2": "clk2", "clk_sym": "clk_sym",
                                            "clk_word": "clk_word", **supply}),
        f"cw_clk_e clk_e 0 {CLOCK_WIRE:.3e}",
        f"cw_clk_o clk_o 0 {CLOCK_WIRE:.3e}",
        *wire_loads(CLOCK_NETS),
    ]


def clocks(cells, codes, ring_load):
    """clk_buf and clk_div on the phases, or clk_buf's measured input load in their place.

    ring_load gives each phase (coupling capacitance, shunt resistance, shunt capacitance): the
    coupling capacitor runs from the phase to a node of its own, which the shunt pair holds to ground.
    """
    if ring_load is None:
        return ["* CLOCKS", *clock_instances(cells, codes["sel"], codes["fine"])]
    missing = [phase for phase in PHASES if phase not in ring_load]
    if missing:
        raise BenchError(f"no clk_buf input load for {', '.join(missing)}")
    lines = ["* CLK_BUF INPUT LOAD"]
    for phase in PHASES:
        coupling, resistance, shunt = ring_load[phase]
        if not (0 < coupling < 1e-12 and 0 < resistance < 1e9 and 0 <= shunt < 1e-12):
            raise BenchError(f"clk_buf input load on {phase} out of range: {ring_load[phase]}")
        lines += [f"cbuf_{phase} {phase} buf_{phase} {coupling:.4e}",
                  f"rbuf_{phase} buf_{phase} 0 {resistance:.5g}",
                  f"cbuf_shunt_{phase} buf_{phase} 0 {shunt:.4e}"]
    return lines


def deck(env, cells, codes, baud, symbols, saves, wave, ring_load=None):
    """Deck of the clock path at the corner: (deck text, driver launch time).

    The bench driver sends `symbols` PRBS7 PAM4 symbols at `baud` through the channel, rx_term and
    the CTLE, whose outputs carry their wire and the measured input capacitance of six clocked
    slicers (SLICER_INPUT). ct_comp, pulse_gen, v2i, ring_osc, phase_det, clk_buf and clk_div follow
    with the slice's routing loads. With ring_load (buffer_load's network for each phase) clk_buf and
    clk_div are left out and each phase carries that network in their place. codes holds ring, inj, pw,
    pdtrim, sel and fine, each tied to the rails. The run writes the `saves` vectors to `wave`
    (wrdata, one time column).
    """
    missing = [key for key in CODE_WIDTHS if key not in codes]
    if missing:
        raise BenchError(f"codes lack {', '.join(missing)}")
    for key, width in CODE_WIDTHS.items():
        if not 0 <= codes[key] < 1 << width:
            raise BenchError(f"code {key} = {codes[key]} does not fit {width} bits")
    if env["name"] not in SLICER_INPUT:
        raise BenchError(f"no slicer input capacitance measured at {env['name']}")
    slicer_input = SLICER_INPUT[env["name"]]
    wave = Path(wave)
    source = wave.with_name(f"{wave.stem}_driver.sp")
    launch = driver.write_driver(source, int(symbols), baud=baud, seed=SEED, start=LAUNCH).start
    stop = launch + symbols / baud
    phases = {phase: phase for phase in PHASES}
    supply = {"vdd": "vdd", "vss": "0"}

    lines = [
        f"crux-ring clock path {wave.stem}",
        f".include {env['header']}",
        cells,
        f".include {ROOT / 'benches/fixtures/channel.sp'}",
        f".include {source}",
        f".option {SOLVER['options']}",
        "",
        "* SUPPLY AND BIAS",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        bias_instance(cells),
        "",
        "* DRIVER AND CHANNEL",
        "xdrv tx_p tx_n 0 pam4_driver",
        "xchan tx_p tx_n pad_p pad_n 0 channel",
        "",
        "* FRONT END",
        instance(cells, "xterm", "rx_term", {"pad_p": "pad_p", "pad_n": "pad_n", "out_p": "in_p",
                                             "out_n": "in_n", **supply}),
        instance(cells, "xctle", "ctle", {"in_p": "in_p", "in_n": "in_n", "out_p": "cp", "out_n": "cn",
                                          "ibias": "ib_ctle", "cm_ref": "cm_ref", **supply}),
        f"cw_cp cp 0 {CTLE_WIRE:.3e}",
        f"cw_cn cn 0 {CTLE_WIRE:.3e}",
        "",
        "* SLICER INPUTS",
        f"cslicers_p cp 0 {6 * slicer_input:.3e}",
        f"cslicers_n cn 0 {6 * slicer_input:.3e}",
        "",
        "* EDGE PATH AND INJECTION",
        instance(cells, "xcomp", "ct_comp", {"in_p": "cp", "in_n": "cn", "out_p": "comp_p",
                                             "out_n": "comp_n", "ibias": "ib_comp", **supply}),
        instance(cells, "xpulse", "pulse_gen", {
            "in_p": "comp_p", "in_n": "comp_n", **bus("pw", codes["pw"], 3), "iring_pg": "iring_pg",
            "pulse_p": "pulse_p", "pulse_n": "pulse_n", "tap_p": "tap_p", **supply}),
        instance(cells, "xv2i", "v2i", {
            "pulse_p": "pulse_p", "pulse_n": "pulse_n", **bus("inj", codes["inj"], 4), "iring": "iring",
            **phases, "tail2": "tail2", **supply}),
        "",
        *wire_loads(EDGE_NETS),
        "",
        "* RING AND PHASE DETECTOR",
        instance(cells, "xring", "ring_osc", {
            **bus("ring", codes["ring"], 9), "ibias": "ib_ring", "iring": "iring", "iring_pg": "iring_pg",
            "tail2": "tail2", **phases, **supply}),
        *(f"cw_{phase} {phase} 0 {PHASE_WIRE:.3e}" for phase in PHASES),
        instance(cells, "xpd", "phase_det", {
            "tap_p": "tap_p", **bus("pdtrim", codes["pdtrim"], 4), "ibias": "ib_pulse", **phases, "early": "early",
            **supply}),
        "",
        *clocks(cells, codes, ring_load),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran {SOLVER['step']:.3e} {stop:.6e} 0 {SOLVER['max_step']:.3e}",
        f"wrdata {wave} {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", launch


# FREE-RUNNING FREQUENCY

def ring_rising(wave):
    """Rising crossings of ph0p - ph0n in a wave file."""
    record = read_wrdata(wave, ["ph0p", "ph0n"])
    t, positive = record["ph0p"]
    return crossings(t, positive - np.interp(t, *record["ph0n"]), 0.0, "rise")


def free_running(env, cells, codes, log, stop=FREE_STOP, start=FREE_FROM, ring_load=None):
    """Free-running frequency (Hz) of the ring at codes['ring'] with injection off.

    inj is forced to 0 while PRBS7 edges run at FREE_DETUNE below the baud, so the edge path
    switches as it does in a lock and the solver sees the same activity; with a still input the
    ring reads up to 1 % fast. The detuning keeps the edge path's residual kicks from pulling it.
    """
    codes = {**codes, "inj": 0}
    name = f"free_{codes['ring']}" + ("_loaded" if ring_load else "")
    wave = env["dir"] / f"{name}.txt"
    baud = env["baud"] * (1 - FREE_DETUNE)
    symbols = int(np.ceil((stop - LAUNCH) * baud))
    text, _ = deck(env, cells, codes, baud, symbols, ["ph0p", "ph0n"], wave, ring_load)
    run(text, name, env, log)
    return steady_frequency(wave, codes["ring"], start, log)


def steady_frequency(wave, code, start, log):
    """Frequency (Hz) of the ring's rising crossings after `start` in a wave file."""
    times = ring_rising(wave)
    times = times[times >= start]
    if len(times) < 4:
        raise BenchError(f"ring code {code}: {len(times)} rising crossings after "
                         f"{start * 1e9:.0f} ns, the ring did not start by itself")
    periods = np.diff(times)
    if periods.max() > 1.2 * periods.min():
        raise BenchError(f"ring code {code}: periods from {periods.min() * 1e12:.0f} to "
                         f"{periods.max() * 1e12:.0f} ps, not a steady oscillation")
    frequency = (len(times) - 1) / (times[-1] - times[0])
    log(f"ring code {code}: {frequency / 1e6:.3f} MHz free running ({Path(wave).stem})")
    return frequency


def interpolated_code(found, target, low, high):
    """Code between low and high at the target frequency, on a parabola through every measured code
    once there are three (the ring's frequency bows with its code), else on the chord."""
    chord = low + (target - found[low]) / (found[high] - found[low]) * (high - low)
    if len(found) < 3:
        return chord
    codes = np.array(sorted(found), dtype=float)
    scale = codes.max() - codes.min()
    curve = np.polyfit((codes - low) / scale, [found[code] - target for code in sorted(found)], 2)
    roots = [root.real * scale + low for root in np.roots(curve) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if low <= root <= high]
    return inside[0] if inside else chord


def search_code(env, cells, codes, target, log, pool, width=2):
    """(ring code, its free-running frequency) nearest target, by rounds of `width` runs at once.

    The first round spreads its codes over BRACKET, which holds the 625 MHz codes of every corner,
    and the bracket is widened to code 0 or 511 where it misses the target. Each later round
    measures the code interpolated between the measured neighbours that hold the target, and the
    codes next to it, until two adjacent codes hold it.
    """
    found = {}

    def measure(ring_codes):
        ring_codes = [code for code in dict.fromkeys(ring_codes) if code not in found]
        runs = pool.map(lambda code: free_running(env, cells, {**codes, "ring": code}, log), ring_codes)
        found.update(zip(ring_codes, runs))
        return ring_codes

    def holding():
        ordered = sorted(found)
        for low, high in zip(ordered, ordered[1:]):
            if found[low] <= target <= found[high]:
                return low, high
        return None

    measure(np.linspace(*BRACKET, max(width, 2)).round().astype(int).tolist())
    if holding() is None:
        measure([0] if min(found.values()) > target else [511])
    if holding() is None:
        low, high = min(found), max(found)
        raise BenchError(f"ring codes {low} to {high} span {min(found.values()) / 1e6:.1f} to "
                         f"{max(found.values()) / 1e6:.1f} MHz and miss {target / 1e6:.1f} MHz")
    for _ in range(SEARCH_STEPS):
        low, high = holding()
        if high - low <= 1:
            break
        guess = interpolated_code(found, target, low, high)
        centre = int(np.clip(round(guess), low + 1, high - 1))
        toward = 1 if guess >= centre else -1
        near = [centre + toward * ((k + 1) // 2) * (-1) ** (k + 1) for k in range(width)]
        if not measure([code for code in near if low < code < high]):
            break
    best = min(found, key=lambda code: abs(found[code] - target))
    log(f"search: {len(found)} runs, code {best} at {found[best] / 1e6:.3f} MHz for "
        f"{target / 1e6:.3f} MHz")
    return best, found[best]


# CLK_BUF INPUT LOAD

def coupling_capacitors(cells):
    """{phase: (instance, inner node)} of the kit MIM capacitor that takes each phase into clk_buf.

    The phase's current into clk_buf is read as the current of that capacitor, so each phase must
    reach exactly one element of clk_buf and that element must be a kit MIM capacitor.
    """
    ports, lines = subckt(cells, "clk_buf")
    found = {}
    for phase in PHASES:
        if phase not in ports:
            raise BenchError(f"clk_buf has no port {phase}")
        users = [fields for fields in (line.split() for line in lines)
                 if fields and not fields[0].startswith(("*", ".")) and phase in fields[1:]]
        nodes = [field for field in users[0] if "=" not in field] if len(users) == 1 else []
        if len(users) != 1 or nodes[0][0].lower() != "x" or len(nodes) != 4 or \
                not nodes[-1].lower().startswith("sky130_fd_pr__cap_mim"):
            raise BenchError(f"{phase} reaches {len(users)} elements of clk_buf, not one kit MIM capacitor")
        inner = nodes[2] if nodes[1] == phase else nodes[1]
        found[phase] = (nodes[0].lower(), inner.lower())
    return found


def buffer_load(env, cells, codes, log, stop=LOAD_STOP, start=FREE_FROM):
    """({phase: (coupling C, shunt R, shunt C)}, free-running Hz) of clk_buf's input load on the ring
    at codes['ring'].

    The free-running deck with clk_buf and clk_div on the phases runs with injection off. Each
    phase's coupling capacitor current, read against the voltage across it and against its inner
    node at the ring frequency, gives the coupling capacitance and the shunt that clk_buf puts on
    the inner node (its bias resistor and the converters' gates). The loaded deck rebuilds that
    network, so it draws no DC current and stays capacitive at the ring's edges, as clk_buf does.
    A capacitance alone left the ring 8 % slow at tt, because clk_buf's conductance (about 11 uS a
    phase seen from the ring) damps the ring as much as its capacitance loads it.
    """
    codes = {**codes, "inj": 0}
    name = f"load_{codes['ring']}"
    wave = env["dir"] / f"{name}.txt"
    inputs = coupling_capacitors(cells)
    currents = {phase: f"@c.xbuf.{inputs[phase][0]}.c1[i]" for phase in PHASES}
    inner = {phase: f"xbuf.{inputs[phase][1]}" for phase in PHASES}
    saves = PHASES + list(currents.values()) + list(inner.values())
    baud = env["baud"] * (1 - FREE_DETUNE)
    symbols = int(np.ceil((stop - LAUNCH) * baud))
    text, _ = deck(env, cells, codes, baud, symbols, saves, wave)
    run(text, name, env, log)
    frequency = steady_frequency(wave, codes["ring"], start, log)
    record = read_wrdata(wave, saves)
    load = {}
    try:
        for phase in PHASES:
            t, v = record[phase]
            current = np.interp(t, *record[currents[phase]])
            node = np.interp(t, *record[inner[phase]])
            _, coupling = fundamental_admittance(t, v - node, current, frequency, start, t[-1])
            conductance, shunt = fundamental_admittance(t, node, current, frequency, start, t[-1])
            if not conductance > 0:
                raise MeasureError(f"{phase}: shunt conductance {conductance * 1e6:.2f} uS")
            load[phase] = (coupling, 1 / conductance, shunt)
            whole = fundamental_admittance(t, v, current, frequency, start, t[-1])
            log(f"clk_buf input at code {codes['ring']}, {phase}: {whole[0] * 1e6:.2f} uS and "
                f"{whole[1] * 1e15:.2f} fF seen from the phase; {coupling * 1e15:.2f} fF coupling onto "
                f"{1e-3 / conductance:.1f} kohm and {shunt * 1e15:.2f} fF")
    except MeasureError as error:
        raise BenchError(f"clk_buf input load: {error}") from None
    return load, frequency
