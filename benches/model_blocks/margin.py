import numpy as np

from defaults import DEFAULTS
from sim import BenchError
from measure import MeasureError
from measure import budget, prbs, wave
from measure.eye import eye_centre
from model_blocks.runs import SAMPLES_PER_UI, crux_model

# MODEL RUN
JITTER_UI = 0.02
NOISE_MV = 2.0
TARGET_BER = 1e-12
MODEL_PERIODS = 12            # PRBS7 periods, half of them acquisition

SLICER_ORDER = ("lower", "middle", "upper")


def model_wave(corner, front, ui):
    """The model CTLE's output for the front run's pad wave, repeated MODEL_PERIODS times."""
    step = ui / SAMPLES_PER_UI
    out = crux_model.ctle(corner, step, np.tile(front["pad_period"], MODEL_PERIODS))
    symbols = np.tile(front["symbols"], MODEL_PERIODS)
    return np.arange(out.size) * step, out, symbols


def sampled(corner, t, out, symbols, ui, sel, fine, pdtrim, centre):
    """Settled sampling instants of both banks in time order: (instants, levels, banks, offsets
    from the eye centre)."""
    crossings = wave.crossings(t, out, 0.0, "both")
    crossings = crossings[crossings < t[-1] - 2 * ui]
    clock = crux_model.Clock(corner, ui, 0.0, phase_sel=sel, fine=fine, pdtrim=pdtrim)
    clock.inject(crossings)
    clock.run_to(t[-1])
    first = (MODEL_PERIODS // 2) * prbs.PERIOD * ui
    last = t[-1] - 2 * ui
    instants, banks = [], []
    for bank in (0, 1):
        times = clock.samples(bank)
        times = times[(times >= first) & (times <= last)]
        instants.append(times)
        banks.append(np.full(times.size, bank))
    instants, banks = np.concatenate(instants), np.concatenate(banks)
    order = np.argsort(instants)
    instants, banks = instants[order], banks[order]
    index = np.round((instants - centre) / ui).astype(int)
    return instants, symbols[index], banks, instants - centre - index * ui


def model_centre(t, out, symbols, ui):
    """Delay from a symbol's source edge to the centre of the model's eye."""
    first = (MODEL_PERIODS // 2) * prbs.PERIOD
    window = (first, len(symbols) - 8)
    centre, _ = eye_centre(t, out, ui, symbols, 0.0, window, np.arange(0, 4 * SAMPLES_PER_UI) * ui / SAMPLES_PER_UI)
    return centre


def trained_codes(corner, values, levels, banks):
    """Codes that put each slicer at the mean of the medians of its two levels, as TRAIN does."""
    codes = {}
    for bank, bank_name in enumerate(("even", "odd")):
        mine = banks == bank
        medians = {level: np.median(values[mine & (levels == level)]) * 1e3 for level in budget.LEVELS}
        for (lower, upper), slicer in zip(budget.EYES, SLICER_ORDER):
            target = (medians[lower] + medians[upper]) / 2
            name = f"{bank_name}_{slicer}"
            choices = [(abs(crux_model.threshold_mv(corner, name, code) - target), code) for code in range(-128, 128)]
            codes[name] = min(choices)[1]
    return codes


def thresholds_at(corner, codes, banks):
    """(3, n) thresholds (V) of the lower, middle and upper slicers of each sample's bank."""
    rows = np.zeros((3, banks.size))
    for row, slicer in enumerate(SLICER_ORDER):
        for bank, bank_name in enumerate(("even", "odd")):
            rows[row, banks == bank] = crux_model.threshold_mv(corner, f"{bank_name}_{slicer}",
                                                               codes[f"{bank_name}_{slicer}"]) / 1e3
    return rows


OFFSETS_UI = np.arange(-1.0, 1.0 + 1e-9, 0.004)


def evaluate(corner, t, out, symbols, ui, clock_codes, codes=None):
    """Margin at TARGET_BER (UI), sampling error from the eye centre (UI, late positive), the
    thresholds' codes and the bathtub of each eye."""
    centre = model_centre(t, out, symbols, ui)
    instants, levels, banks, _ = sampled(corner, t, out, symbols, ui, *clock_codes, centre)
    values = np.interp(instants, t, out)
    if codes is None:
        codes = trained_codes(corner, values, levels, banks)
    thresholds = thresholds_at(corner, codes, banks)
    tubs = budget.bathtub(t, out, instants, levels, thresholds, ui, NOISE_MV / 1e3, JITTER_UI, OFFSETS_UI)
    margins = []
    for eye, rates in tubs.items():
        try:
            margins.append(budget.margin(OFFSETS_UI, rates, TARGET_BER)[0])
        except MeasureError:
            margins.append(-1.0)
    total = np.sum(list(tubs.values()), axis=0)
    try:
        _, middle = budget.margin(OFFSETS_UI, total, TARGET_BER)
    except MeasureError:
        middle = OFFSETS_UI[int(np.argmin(total))]
    return {"margin": min(margins), "margins": margins, "error": -middle, "codes": codes, "tubs": tubs}


def phase_choice(corner, t, out, symbols, ui, pdtrim, k=8):
    """(sel, fine) at the centre of the widest run of codes, in PHASE's sweep order, at which the
    middle slicers at +-k LSB about code 0 decide every settled sample right."""
    centre = model_centre(t, out, symbols, ui)
    order = [(sel, fine) for sel in range(8) for fine in range(7)]
    clean = []
    for sel, fine in order:
        instants, levels, banks, _ = sampled(corner, t, out, symbols, ui, sel, fine, pdtrim, centre)
        values = np.interp(instants, t, out) * 1e3
        good = True
        for sign in (1, -1):
            for bank, name in enumerate(("even", "odd")):
                threshold = crux_model.threshold_mv(corner, f"{name}_middle", sign * k)
                mine = banks == bank
                good &= bool(np.all((values[mine] > threshold) == (levels[mine] > 0)))
        clean.append(good)
    clean = np.array(clean)
    if not clean.any():
        raise BenchError("no phase code gives an error-free middle eye on the model")
    if clean.all():
        return order[0]
    # widest circular run
    start = int(np.argmin(clean))
    rolled = np.roll(clean, -start)
    runs, begin = [], None
    for index, good in enumerate(np.append(rolled, False)):
        if good and begin is None:
            begin = index
        if not good and begin is not None:
            runs.append((begin, index - 1))
            begin = None
    first, last = max(runs, key=lambda r: r[1] - r[0])
    return order[(start + (first + last) // 2) % len(order)]


def model_figures(corner_path, front, ui, log):
    corner = crux_model.Corner(corner_path)
    t, out, symbols = model_wave(corner, front, ui)
    pdtrim = DEFAULTS["pdtrim"]
    default = evaluate(corner, t, out, symbols, ui, (0, 0, pdtrim))
    sel, fine = phase_choice(corner, t, out, symbols, ui, pdtrim)
    chosen = evaluate(corner, t, out, symbols, ui, (sel, fine, pdtrim))
    upper = max(abs(chosen["codes"][f"{bank}_upper"]) for bank in ("even", "odd"))
    log(f"model: default codes error {default['error']:+.3f} UI, margin {default['margin']:.3f} UI; "
        f"PHASE picks sel {sel} fine {fine}: error {chosen['error']:+.3f} UI, eye margins "
        + ", ".join(f"{m:.3f}" for m in chosen["margins"]) + f" UI; codes {chosen['codes']}")
    return {"margin_ui": chosen["margin"], "phase_err_default_ui": default["error"],
            "phase_err_phase_ui": chosen["error"], "dac_excursion_pct": upper / 127 * 100,
            "sel": sel, "fine": fine, "chosen": chosen, "t": t, "out": out, "symbols": symbols}
