"""Lane bench: the whole transistor receiver at one corner, PRBS7 PAM4 through the channel."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sim import ROOT, BenchError, corner, logger, netlist, rails, run
from measure import MeasureError
from measure import clock, errors, eye, prbs, wave
from fixtures import driver
from defaults import DEFAULTS

SETTLE = 200          # symbols before lock is declared
COUNTED = 160         # symbols after lock
FLUSH = 16            # symbols that fill the demux pipeline at the end
TRAIN = 160           # symbols of the training run
SEED = 0x7F
RING_STOP = 40e-9     # the ring's swing loop settles in about 20 ns from the operating point
RING_FROM = 22e-9
RING_RUNS = 8
RAMP_SPAN = 0.06      # threshold search half-span at the slicer input
RAMP_CYCLES = 120
TRANSFER_CODE = 80


# DECKS
def slice_deck(env, codes, symbols, saves, name, standins):
    """A deck with driver, channel and rx_slice at the corner, codes tied to the rails."""
    ui = 1 / env["baud"]
    tx = env["dir"] / f"{name}_driver.sp"
    t_launch = driver.write_driver(tx, symbols, baud=env["baud"], seed=SEED).start
    stop = t_launch + symbols * ui
    th = " ".join(rails(codes[key], 8) for key in ("eh", "em", "el", "oh", "om", "ol"))
    deck = f"""crux-ring lane {name}
.include {env['header']}
{netlist(env, standins)}.include {ROOT / 'benches/fixtures/channel.sp'}
.include {tx}
.include {ROOT / 'blocks/rx_slice.sp'}

* SUPPLY, REFERENCE AND DRIVER
vdd vdd_src 0 {env['vdd']}
rvdd vdd_src vdd 0.1
iref vdd iref 50u
xdrv tx_p tx_n 0 pam4_driver
xchan tx_p tx_n pad_p pad_n 0 channel

* SLICE
xslice pad_p pad_n iref
+ {rails(codes['ring'], 9)} {rails(codes['inj'], 4)} {rails(codes['pw'], 3)} {rails(codes['sel'], 3)} {rails(codes['fine'], 3)} {rails(codes['edge_e'], 1)} {rails(codes['edge_o'], 1)}
+ {th}
+ de7 de6 de5 de4 de3 de2 de1 de0 do7 do6 do5 do4 do3 do2 do1 do0 clk_sym clk_word early vdd 0 rx_slice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save {' '.join(saves)} i(vdd)
tran 2p {stop:.6e} 0 10p
wrdata {env['dir'] / (name + '.dat')} {' '.join(saves)} i(vdd)
.endc
.end
"""
    return deck, t_launch, stop


def ring_deck(env, code, name, standins):
    """The ring with its real neighbours (injector off, phase detector, clock buffers, divider)."""
    phases = "ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n"
    deck = f"""crux-ring ring search {name}
.include {env['header']}
{netlist(env, standins)}
vdd vdd_src 0 {env['vdd']}
rvdd vdd_src vdd 0.1
iref vdd iref 50u
xbias iref ib1 ib2 ib3 ib_ring ib_buf ib6 ib7 ib8 ib9 ib10 ib11 vdd 0 bias
xring {rails(code, 9)} ib_ring iring tail2 {phases} vdd 0 ring_osc
xv2i 0 vdd 0 0 0 0 iring ph135p ph135n ph0p ph0n tail2 vdd 0 v2i
xpd 0 vdd {phases} early vdd 0 phase_det
xbuf {phases} 0 0 0 0 0 0 ib_buf clk_e clk_o clk_fix vdd 0 clk_buf
xdiv clk_fix clk2 clk_sym clk_word vdd 0 clk_div
{chr(10).join(f'cw_{phase} {phase} 0 10f' for phase in phases.split())}
cw_clk_e clk_e 0 60f
cw_clk_o clk_o 0 60f
cw_clk_fix clk_fix 0 40f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {RING_STOP:.3e} 0 20p
wrdata {env['dir'] / (name + '.dat')} ph0p ph0n
.endc
.end
"""
    return deck


# SEARCH
def ring_frequency(env, code, log, standins):
    name = f"ring_{code}"
    run(ring_deck(env, code, name, standins), name, env, log)
    data = wave.read_wrdata(env["dir"] / f"{name}.dat", ["ph0p", "ph0n"])
    t, p = data["ph0p"]
    n = data["ph0n"][1]
    edges = wave.crossings(t, p - n, 0.0, "rise")
    edges = edges[edges > RING_FROM]
    if len(edges) < 4:
        raise BenchError(f"ring code {code} does not oscillate ({len(edges)} edges after {RING_FROM * 1e9:.0f} ns)")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def search_ring(env, log, standins):
    """Ring code whose free-running frequency is nearest baud / 2, by regula falsi on the code.

    The DAC is close to linear in frequency, so a few runs find the code; the bracket keeps the
    search safe where it is not.
    """
    target = env["baud"] / 2
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = ring_frequency(env, code, log, standins)
            log(f"ring code {code}: {measured[code] / 1e6:.2f} MHz")
        return measured[code]

    low, high = 0, 511
    if not frequency(low) <= target <= frequency(high):
        raise BenchError(f"ring covers {measured[low] / 1e6:.1f} to {measured[high] / 1e6:.1f} MHz, "
                         f"not {target / 1e6:.1f} MHz")
    while high - low > 1 and len(measured) < RING_RUNS:
        guess = low + (target - measured[low]) / (measured[high] - measured[low]) * (high - low)
        code = int(np.clip(round(guess), low + 1, high - 1))
        if frequency(code) < target:
            low = code
        else:
            high = code
        if frequency(code) == target:
            break
        # the neighbour on the other side closes the bracket at once
        step = 1 if measured[code] < target else -1
        if low < code + step < high:
            if frequency(code + step) < target:
                low = code + step
            else:
                high = code + step
    code = min(measured, key=lambda c: abs(measured[c] - target))
    log(f"ring code {code}: {measured[code] / 1e6:.2f} MHz free running, {len(measured)} runs")
    return code, measured[code]


def fine_table(env, ring_code, log, standins):
    """Delay of clk_e after the ring's ph0 crossing for each fine code at phase_sel 0, in UI."""
    ui = 1 / env["baud"]
    delays = []
    for fine in range(8):
        name = f"fine_{fine}"
        deck = ring_deck(env, ring_code, name, standins).replace(
            "0 0 0 0 0 0 ib_buf", f"0 0 0 {rails(fine, 3)} ib_buf").replace(
            "ph0p ph0n\n.endc", "ph0p ph0n clk_e\n.endc")
        run(deck, name, env, log)
        data = wave.read_wrdata(env["dir"] / f"{name}.dat", ["ph0p", "ph0n", "clk_e"])
        t, p = data["ph0p"]
        ring = wave.crossings(t, p - data["ph0n"][1], 0.0, "rise")
        clk = rising(data, "clk_e", env["vdd"] / 2)
        ring = ring[ring > 15e-9]
        clk = clk[clk > ring[0]]
        period = np.median(np.diff(ring))
        lag = (clk[:, None] - ring[None, :]).ravel()
        delays.append(period * circular_mean_ui(lag / period) / ui)

    # the delay is taken modulo the ring period, so carry a wrap on to the longer codes
    delays = np.unwrap(np.array(delays), period=period / ui)
    log("fine table (UI after ph0 at sel 0): " + " ".join(f"{d:.3f}" for d in delays))
    steps = np.diff(delays)
    if np.any(steps <= 0):
        raise BenchError(f"fine delay is not monotonic: {np.round(delays, 3)}")
    return list(delays - delays[0])


def slicer_threshold(env, code, common, guess, log, standins):
    """Differential input at which a slicer with its th_dac at `code` flips, by a slow ramp.

    The ramp covers guess +- RAMP_SPAN over RAMP_CYCLES clock cycles, so one cycle is a step of
    2 RAMP_SPAN / RAMP_CYCLES at the slicer input.
    """
    period = 2 / env["baud"]
    start = 4 * period
    stop = start + RAMP_CYCLES * period
    low, high = guess - RAMP_SPAN, guess + RAMP_SPAN
    name = f"threshold_{code & 0xFF}"
    deck = f"""crux-ring threshold transfer {name}
.include {env['header']}
{netlist(env, standins)}
vdd vdd 0 {env['vdd']}
iref vdd iref 50u
xbias iref ib1 ib2 ib3 ib4 ib5 ib_th ib7 ib8 ib9 ib10 ib11 vdd 0 bias
xdac {rails(code, 8)} ib_th th_p th_n vdd 0 th_dac
xslicer in_p in_n th_p th_n clk q qb vdd 0 slicer
vinp inp 0 pwl(0 {common + low / 2} {start} {common + low / 2} {stop} {common + high / 2})
vinn inn 0 pwl(0 {common - low / 2} {start} {common - low / 2} {stop} {common - high / 2})
rinp inp in_p 1k
rinn inn in_n 1k
cw_in_p in_p 0 30f
cw_in_n in_n 0 30f
vclk clk_src 0 pulse(0 {env['vdd']} {period / 2} 40p 40p {period / 2 - 40e-12} {period})
rclk clk_src clk 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop + period:.4e} 0 20p
wrdata {env['dir'] / (name + '.dat')} q clk
.endc
.end
"""
    run(deck, name, env, log)
    data = wave.read_wrdata(env["dir"] / f"{name}.dat", ["q", "clk"])
    edges = rising(data, "clk", env["vdd"] / 2)
    edges = edges[(edges > start) & (edges < stop)]
    t, q = data["q"]
    decided = errors.logic_bits(wave.sample(t, q, edges + period / 4), env["vdd"])
    flips = np.flatnonzero(np.diff(decided) != 0)
    if len(flips) != 1 or decided[0] != 0:
        raise BenchError(f"slicer at code {code} does not flip once over the ramp ({len(flips)} flips)")
    when = (edges[flips[0]] + edges[flips[0] + 1]) / 2
    return low + (high - low) * (when - start) / (stop - start)


def threshold_transfer(env, common, log, standins):
    """(volts a code, volts at code 0) of the threshold at the slicer input, from three codes."""
    codes = np.array([-TRANSFER_CODE, 0, TRANSFER_CODE])
    found = [slicer_threshold(env, int(code), common, code * 2.5e-3, log, standins) for code in codes]
    slope, offset = np.polyfit(codes, found, 1)
    log("threshold transfer: " + ", ".join(f"code {c}: {v * 1e3:.1f} mV" for c, v in zip(codes, found))
        + f"; {slope * 1e3:.3f} mV a code")
    if not 1.0e-3 < slope < 4.0e-3:
        raise BenchError(f"threshold step {slope * 1e3:.2f} mV a code is outside 1 to 4 mV")
    return slope, offset


def threshold_codes(medians, transfer):
    """Codes for the three thresholds at the level midpoints, through the DAC's transfer."""
    slope, offset = transfer
    targets = {"hi": (medians[3] + medians[1]) / 2, "mid": (medians[1] + medians[-1]) / 2,
               "lo": (medians[-1] + medians[-3]) / 2}
    codes = {key: int(round((value - offset) / slope)) for key, value in targets.items()}
    outside = {key: code for key, code in codes.items() if not -128 <= code <= 127}
    if outside:
        raise BenchError(f"threshold codes {outside} are beyond the DAC's range")
    return codes


# MEASUREMENTS ON A RUN
def rising(data, name, level):
    t, v = data[name]
    return wave.crossings(t, v, level, "rise")


def circular_mean_ui(values):
    """Mean of phases in UI, modulo 1."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(values)))) / (2 * np.pi)
    return angle % 1.0


def train(env, codes, log, standins):
    """Training run: CTLE level medians, eye centre, and where the even clock and its data sit.

    Returns the eye, the even clock's phase after the eye centre (UI, modulo 1) and the even bank's
    data change after a clk_fix rising edge (UI, modulo 2), both at the training codes.
    """
    ui = 1 / env["baud"]
    saves = ["xslice.cp", "xslice.cn", "xslice.clk_e", "xslice.clk_fix", "xslice.msb_e",
             "xslice.ph0p", "xslice.ph0n"]
    deck, t_launch, stop = slice_deck(env, codes, TRAIN, saves, "train", standins)
    run(deck, "train", env, log)
    data = wave.read_wrdata(env["dir"] / "train.dat", saves)
    t, cp = data["xslice.cp"]
    cn = data["xslice.cn"][1]
    symbols = prbs.pam4_symbols(TRAIN, SEED)
    window = (TRAIN - 60, TRAIN - 8)
    centre, width = eye.eye_centre(t, cp - cn, ui, symbols, t_launch, window, np.arange(0, 4e-9, 5e-12))
    opening = eye.eye_openings(t, cp - cn, ui, symbols, t_launch, window, [centre])
    log(f"training eye: centre {centre * 1e12:.0f} ps after launch, {width / ui:.2f} UI wide at half "
        f"height, worst {opening['worst'] * 1e3:.1f} mV, medians {opening['medians']}")

    # even clock against the eye centre
    since = t_launch + window[0] * ui
    centre = t_launch + opening["delay"]
    clk = rising(data, "xslice.clk_e", env["vdd"] / 2)
    clk = clk[clk > since]
    phase = circular_mean_ui((clk - centre) / ui)
    log(f"clk_e at the training codes sits {phase:.3f} UI after the eye centre")

    # even data change against clk_fix
    fixed = rising(data, "xslice.clk_fix", env["vdd"] / 2)
    fixed = fixed[fixed > since]
    t, msb = data["xslice.msb_e"]
    change = wave.crossings(t, msb, env["vdd"] / 2, "both")
    change = change[change > fixed[0]]
    before = fixed[np.searchsorted(fixed, change) - 1]
    handoff = 2 * circular_mean_ui((change - before) / (2 * ui))
    log(f"even data changes {handoff:.3f} UI after a clk_fix rising edge")
    common = float(np.mean((cp + cn)[t > since]) / 2)
    log(f"CTLE output common mode {common:.3f} V")
    return opening, phase, handoff, common


def choose_phase(phase, fine_delays):
    """(sel, fine, residue, added delay) that bring the even clock to the eye centre, modulo 1 UI."""
    best = None
    for sel in range(4):
        for fine in range(8):
            delay = 0.25 * sel + fine_delays[fine]
            error = (phase + delay + 0.5) % 1.0 - 0.5
            if best is None or abs(error) < abs(best[2]):
                best = (sel, fine, error, delay)
    return best


def choose_edges(handoff_ui):
    """Retiming edges of the even and odd demux: capture half a bank period from the data change."""
    even = 0 if 0.5 <= handoff_ui % 2.0 < 1.5 else 1
    return even, 1 - even


def decode(env, data, t_launch):
    """Demux words of both banks sampled mid-way between clk_sym rising edges, in the counted window."""
    ui = 1 / env["baud"]
    edges = rising(data, "clk_sym", env["vdd"] / 2)
    period = np.median(np.diff(edges))
    times = edges + period / 2
    first = t_launch + (SETTLE + FLUSH) * ui
    last = t_launch + (SETTLE + COUNTED + FLUSH) * ui
    times = times[(times >= first) & (times <= last)]
    banks = {}
    for bank in ("de", "do"):
        columns = []
        for bit in range(7, -1, -1):
            t, v = data[f"{bank}{bit}"]
            columns.append(errors.logic_bits(wave.sample(t, v, times), env["vdd"]))
        banks[bank] = np.column_stack(columns)
    return banks["de"], banks["do"]


def plot_eye(env, data, t_launch, centre_delay, path):
    """The CTLE output over the counted window, folded on two UI around the eye centre."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    ui = 1 / env["baud"]
    t, cp = data["xslice.cp"]
    differential = (cp - data["xslice.cn"][1]) * 1e3
    start = t_launch + centre_delay + (SETTLE - 1) * ui
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=120)
    for k in range(COUNTED):
        window = (t >= start + k * ui) & (t <= start + (k + 2) * ui)
        axes.plot((t[window] - start - k * ui) / ui - 1, differential[window], color="tab:blue",
                  linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("CTLE output (mV, differential)")
    axes.set_title(f"lane, {env['name']}, {env['baud'] / 1e9:.3g} GBd, schematic, {COUNTED} symbols")
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def lane(env, codes, centre_delay, log, standins):
    ui = 1 / env["baud"]
    total = SETTLE + COUNTED + FLUSH
    saves = [f"{bank}{bit}" for bank in ("de", "do") for bit in range(8)]
    saves += ["clk_sym", "xslice.clk_e", "xslice.ph0p", "xslice.ph0n", "xslice.cp", "xslice.cn"]
    deck, t_launch, stop = slice_deck(env, codes, total, saves, "lane", standins)
    run(deck, "lane", env, log)
    data = wave.read_wrdata(env["dir"] / "lane.dat", saves + ["i(vdd)"])

    plot_eye(env, data, t_launch, centre_delay, env["dir"] / "lane_eye.png")
    even, odd = decode(env, data, t_launch)
    result = errors.bank_errors(even, odd, prbs.pattern(SEED))
    log(f"alignment: {result}")

    t_lock = t_launch + SETTLE * ui
    t, p = data["xslice.ph0p"]
    n = data["xslice.ph0n"][1]
    ring = wave.crossings(t, p - n, 0.0, "rise")
    settled, deviation = clock.settle_check(ring - t_launch, ui, t_lock - t_launch, stop - t_launch)
    log(f"ring phase at symbol {SETTLE}: {deviation:+.4f} UI from its window mean")

    clk = rising(data, "xslice.clk_e", env["vdd"] / 2)
    ddj = clock.ddj_ui(clk[clk >= t_lock], ui)

    t, current = data["i(vdd)"]
    window = (t >= t_lock) & (t <= stop)
    supply = -np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
    energy = supply * env["vdd"] / (2 * env["baud"]) * 1e12
    return result, settled, deviation, ddj, energy, total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standins", default="", help="blocks to replace by behavioural stand-ins")
    args = parser.parse_args()
    standins = [name for name in args.standins.split(",") if name]
    env = corner()
    log = logger(env, "lane")
    log(f"corner {env['name']}, baud {env['baud']:.4g}, stand-ins {standins or 'none'}")

    ring_code, free_running = search_ring(env, log, standins)
    codes = {"ring": ring_code, "inj": DEFAULTS["inj"], "pw": DEFAULTS["pw"], "sel": 0, "fine": 0, "edge_e": 0, "edge_o": 1,
             "eh": 0, "em": 0, "el": 0, "oh": 0, "om": 0, "ol": 0}
    # the fine-delay table needs only the ring code, so it runs beside the training run
    with ThreadPoolExecutor(2) as pool:
        fine_job = pool.submit(fine_table, env, ring_code, log, standins)
        opening, phase, handoff, common = train(env, codes, log, standins)
        fines = fine_job.result()
    sel, fine, residue, delay = choose_phase(phase, fines)
    edge_e, edge_o = choose_edges(handoff + delay)
    transfer = threshold_transfer(env, common, log, standins)
    thresholds = threshold_codes(opening["medians"], transfer)
    codes.update(sel=sel, fine=fine, edge_e=edge_e, edge_o=edge_o, eh=thresholds["hi"], em=thresholds["mid"], el=thresholds["lo"],
                 oh=thresholds["hi"], om=thresholds["mid"], ol=thresholds["lo"])
    log(f"codes: {codes} (phase residue {residue:+.3f} UI)")

    result, settled, deviation, ddj, energy, total = lane(env, codes, opening["delay"], log, standins)
    print(f"errors = {result['errors']}")
    print(f"symbols = {result['symbols']}")
    print(f"bits = {2 * total}")
    print(f"ddj_ui = {ddj:.4f}")
    print(f"energy_pj_bit = {energy:.3f}")
    print(f"settle_ui = {abs(deviation):.4f}")
    if not settled:
        log(f"ring phase at symbol {SETTLE} is {deviation:+.4f} UI from its mean: not settled")
        return 1
    return 0



if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
