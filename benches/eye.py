import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.eye import eye_openings, full_swing_times, open_eye_width  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402
from benches.fixtures.driver import write_driver  # noqa: E402

SETTLING = 40
COUNTED = 127
SYMBOLS = SETTLING + COUNTED + 3
SEED = 0x7F
START = 1e-9
STEP = 5e-12
CLOCK_EDGE = 40e-12
CLOCK_PHASE_UI = 0.4
CLOCK_SOURCE_OHM = 50
THRESHOLD_CM = 1.2
THRESHOLD_SOURCE_OHM = 10e3
CHANNEL = ROOT / "benches" / "fixtures" / "channel.sp"
CHANNEL_CELL = "channel"


def deck(header, netlist, driver, count, ui, wave):
    stop = START + count * ui
    period = 2 * ui
    first_edge = START + CLOCK_PHASE_UI * ui - CLOCK_EDGE / 2

    def clock(delay):
        return (f"pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                f"{ui - CLOCK_EDGE:.6e} {period:.6e})")

    lines = [
        "* crux-ring eye bench",
        f".include {header}",
        f".include {netlist}",
        f".include {CHANNEL}",
        f".include {driver}",
        "",
        "* SUPPLY AND BIAS",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        "xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5"
        " vdd 0 bias",
        "",
        "* DRIVER AND CHANNEL",
        "xdriver tx_p tx_n 0 pam4_driver",
        f"xchannel tx_p tx_n pad_p pad_n 0 {CHANNEL_CELL}",
        "",
        "* FRONT END",
        "xterm pad_p pad_n in_p in_n vdd 0 rx_term",
        "xctle in_p in_n cp cn ib_ctle vdd 0 ctle",
        "cw_cp cp 0 30f",
        "cw_cn cn 0 30f",
        "",
        "* LOADS",
        "xcomp cp cn comp_p comp_n ib_comp vdd 0 ct_comp",
        "ccomp_p comp_p 0 10f",
        "ccomp_n comp_n 0 10f",
        f"vclk_e clk_e_src 0 {clock(first_edge)}",
        f"vclk_o clk_o_src 0 {clock(first_edge + ui)}",
        f"rclk_e clk_e_src clk_e {CLOCK_SOURCE_OHM}",
        f"rclk_o clk_o_src clk_o {CLOCK_SOURCE_OHM}",
        f"vth th_cm 0 {THRESHOLD_CM}",
    ]
    for bank, clock_net in (("e", "clk_e"), ("o", "clk_o")):
        for slicer in ("hi", "mid", "lo"):
            name = f"{bank}{slicer}"
            lines += [
                f"rth_{name}_p th_cm th_{name}_p {THRESHOLD_SOURCE_OHM:g}",
                f"rth_{name}_n th_cm th_{name}_n {THRESHOLD_SOURCE_OHM:g}",
                f"xs{name} cp cn th_{name}_p th_{name}_n {clock_net} q_{name} qb_{name} vdd 0 slicer",
            ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        f"wrdata {wave} v(cp) v(cn) v(pad_p) v(pad_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(wave, launch, ui):
    record = read_wrdata(wave, ["cp", "cn", "pad_p", "pad_n"])
    t, cp = record["cp"]
    cn = record["cn"][1]
    v = cp - cn
    pad = record["pad_p"][1] - record["pad_n"][1]
    symbols, start = launch.symbols, launch.start
    window = (SETTLING, SETTLING + COUNTED - 1)
    delays = np.arange(0.0, 4.0 * ui, ui / 100)

    eye = eye_openings(t, v, ui, symbols, start, window, delays)
    low, high = eye["medians"][-3], eye["medians"][3]
    edges = full_swing_times(t, v, ui, symbols, start, window, eye["delay"], low, high)
    width = open_eye_width(t, v, ui, symbols, start, window, delays, eye["delay"])
    first = start + SETTLING * ui + eye["delay"]
    inside = (t >= first) & (t <= first + COUNTED * ui)
    common = float(np.mean((cp[inside] + cn[inside]) / 2))

    # the pad eye goes to the log only
    pad_eye = eye_openings(t, pad, ui, symbols, start, window, delays)
    pad_edges = full_swing_times(t, pad, ui, symbols, start, window, pad_eye["delay"],
                                 pad_eye["medians"][-3], pad_eye["medians"][3])
    return eye, edges, width, common, pad_eye, pad_edges


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    ui = 1.0 / float(os.environ["SIGNOFF_BAUD"])

    with open(folder / "eye.log", "w") as log:
        driver = folder / "driver.sp"
        launch = write_driver(driver, SYMBOLS, 1.0 / ui, SEED, START)
        wave = folder / "eye_wave.txt"
        if wave.exists():
            wave.unlink()
        deck_path = folder / "eye.sp"
        deck_path.write_text(deck(header, netlist, driver, SYMBOLS, ui, wave))

        # SIMULATE
        run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True,
                             text=True)
        text = run.stdout + run.stderr
        (folder / "eye_ngspice.log").write_text(text)
        if run.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted", text):
            log.write(f"ngspice failed (exit {run.returncode}), see eye_ngspice.log\n")
            return 1
        if not wave.exists():
            log.write("ngspice wrote no waveform\n")
            return 1

        # MEASURE
        try:
            eye, edges, width, common, pad_eye, pad_edges = measure(wave, launch, ui)
        except MeasureError as error:
            log.write(f"measurement failed: {error}\n")
            return 1
        outer = (eye["medians"][3] - eye["medians"][-3]) / 2
        edge = float(np.max(edges))
        log.write(f"symbols {SYMBOLS}, settling {SETTLING}, counted {COUNTED}, UI {ui:.4e} s\n")
        log.write(f"openings low {eye['low']:.4f} middle {eye['middle']:.4f} "
                  f"high {eye['high']:.4f} V at {eye['delay'] / ui:.3f} UI\n")
        log.write("medians " + " ".join(f"{k:+d}: {eye['medians'][k]:.4f}" for k in (-3, -1, 1, 3))
                  + " V\n")
        log.write(f"{len(edges)} full swings, 10-90% mean {np.mean(edges):.3f} UI, "
                  f"slowest {edge:.3f} UI\n")
        log.write(f"pad: worst {pad_eye['worst']:.4f} V, outer {pad_eye['medians'][3]:.4f} V, "
                  f"full swings mean {np.mean(pad_edges):.3f} UI, "
                  f"slowest {np.max(pad_edges):.3f} UI\n")

    print(f"worst_mv = {eye['worst'] * 1e3:.2f}")
    print(f"outer_mv = {outer * 1e3:.2f}")
    print(f"edge_ui = {edge:.4f}")
    print(f"width_ui = {width:.3f}")
    print(f"out_cm_v = {common:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
