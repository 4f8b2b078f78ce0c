import re
from pathlib import Path

import numpy as np
import pytest

import lane
from defaults import DEFAULTS
from measure import MeasureError, errors, prbs
from sim import BenchError

ROOT = Path(__file__).resolve().parents[1]

TRAINED = {"ring": 182, "inj": 12, "pw": 3, "pdtrim": 4, "sel": 2, "fine": 2, "edge_e": 0, "edge_o": 1,
           "odd_first": 1, "eh": 49, "em": 0, "el": -48, "oh": 48, "om": -1, "ol": -48,
           "range_eh": 0, "range_el": 1, "range_oh": 0, "range_ol": 0}


def codes_text(codes):
    return "".join(f"{key} = {value}\n" for key, value in codes.items())


# CODES FILE
def test_codes_file_read_back(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text(TRAINED))
    assert lane.read_codes(path) == TRAINED


@pytest.mark.parametrize("text", [
    codes_text({key: value for key, value in TRAINED.items() if key != "odd_first"}),
    codes_text(TRAINED) + "ring = 183\n",
    codes_text(TRAINED).replace("el = -48", "el = -4.8"),
    codes_text(TRAINED) + "colour = 3\n",
    "",
])
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        lane.read_codes(path)


# TRAINING VERDICT
def fake_train(status, printed, codes=None):
    def train(params, codes_file, folder, baud, trace=None):
        if codes is not None:
            Path(codes_file).write_text(codes_text(codes))
        return status, printed
    return train


def environment(tmp_path):
    return {"dir": tmp_path, "baud": 1.25e9, "name": "tt"}


def test_codes_from_a_run_that_reaches_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.logic, "train", fake_train(0, lane.TRAINED_RUN + ", state RUN fail 0\n", TRAINED))
    assert lane.trained_codes(environment(tmp_path), tmp_path / "corner.txt", lambda text: None) == TRAINED


def test_no_codes_where_the_logic_stops_short_of_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.logic, "train", fake_train(1, lane.TRAINED_FAIL + ", state LOCK fail 4\n"))
    assert lane.trained_codes(environment(tmp_path), tmp_path / "corner.txt", lambda text: None) is None


@pytest.mark.parametrize("status, printed", [(1, ""), (2, ""), (0, lane.TRAINED_FAIL), (1, lane.TRAINED_RUN),
                                             (-11, lane.TRAINED_RUN)])
def test_a_training_run_without_a_verdict_fails(tmp_path, monkeypatch, status, printed):
    monkeypatch.setattr(lane.logic, "train", fake_train(status, printed, TRAINED))
    with pytest.raises(BenchError):
        lane.trained_codes(environment(tmp_path), tmp_path / "corner.txt", lambda text: None)


def test_register_reset_values_are_the_bench_defaults():
    text = (ROOT / "rtl" / "regs.sv").read_text()
    reset = text[text.index("function automatic cfg_t cfg_reset"):]
    for key in ("inj", "pw", "pdtrim"):
        value = re.search(rf"cfg\.{key}\s*=\s*\d+'d(\d+);", reset)
        assert value, f"no reset value of {key} in rtl/regs.sv"
        assert int(value.group(1)) == DEFAULTS[key], key


# PAIR ORDER
def banks_of(stream, odd_first, lag=0):
    """Words (rows d7 ... d0) of the two banks for a symbol stream, the leading bank as given."""
    level_bits = {level: bits for bits, level in prbs.GRAY_LEVEL.items()}
    leading, trailing = stream[0::2], stream[1::2]
    words = []
    for bank in (leading, trailing):
        rows = []
        for start in range(0, len(bank) - 3, 4):
            d = []
            for symbol in bank[start:start + 4]:
                msb, lsb = level_bits[int(symbol)]
                d += [lsb, msb]
            rows.append(d[::-1])
        words.append(np.array(rows))
    even, odd = (words[1], words[0]) if odd_first else (words[0], words[1])
    if lag:
        odd = odd[lag:]
    return even, odd


STREAM = np.tile(prbs.pattern(), 3)[5:5 + 2 * 144]


@pytest.mark.parametrize("odd_first", [0, 1])
def test_the_given_pair_order_is_used(odd_first):
    even, odd = banks_of(STREAM, odd_first)
    right = errors.bank_errors(even, odd, prbs.pattern(), first=("even", "odd")[odd_first])
    wrong = errors.bank_errors(even, odd, prbs.pattern(), first=("odd", "even")[odd_first])
    assert right["errors"] == 0 and right["lag_words"] == 0
    assert wrong["errors"] > 10
    assert errors.bank_errors(even, odd, prbs.pattern())["first"] == ("even", "odd")[odd_first]


def test_a_given_order_does_not_search_lags():
    even, odd = banks_of(STREAM, 0, lag=1)
    assert errors.bank_errors(even, odd, prbs.pattern())["errors"] == 0
    assert errors.bank_errors(even, odd, prbs.pattern(), first="even")["errors"] > 10


def test_an_unknown_leading_bank_fails():
    even, odd = banks_of(STREAM, 0)
    with pytest.raises(MeasureError):
        errors.bank_errors(even, odd, prbs.pattern(), first="both")


# SAVED OPERATING POINT
def test_operating_point_becomes_nodesets(tmp_path):
    written = tmp_path / "op.ic"
    written.write_text("* Intermediate Transient Solution\n* Circuit: x\n.ic v(vdd) = 1.8\n"
                       ".ic v(xslice.xring.n1) = -0.0125\n")
    assert lane.nodeset(written, tmp_path / "op.nodeset") == 2
    assert (tmp_path / "op.nodeset").read_text() == ".nodeset v(vdd)=1.8\n.nodeset v(xslice.xring.n1)=-0.0125\n"


@pytest.mark.parametrize("text", ["* only a title\n", ".ic v(a) = high\n", ".ic v(a) 1.8\n", "v(a) = 1.8\n",
                                  ".ic v(a) = nan\n"])
def test_a_garbled_operating_point_fails(tmp_path, text):
    written = tmp_path / "op.ic"
    written.write_text(text)
    with pytest.raises(BenchError):
        lane.nodeset(written, tmp_path / "op.nodeset")


def test_operating_point_and_fast_solver_decks(tmp_path):
    env = {"baud": 1.25e9, "dir": tmp_path, "header": tmp_path / "header.spice", "vdd": 1.8}
    op, _, _ = lane.slice_deck(env, ".include cells.spice", TRAINED, 20, ["cp"], "op", op_to=tmp_path / "op.ic")
    assert f"wrnodev {tmp_path / 'op.ic'}" in op and "\ntran " not in op and ".option klu" not in op
    start = tmp_path / "op.nodeset"
    klu, _, _ = lane.slice_deck(env, ".include cells.spice", TRAINED, 20, ["cp"], "klu", start=start)
    assert ".option klu\n" in klu and f".include {start}\n" in klu and "\ntran " in klu
    sparse, _, _ = lane.slice_deck(env, ".include cells.spice", TRAINED, 20, ["cp"], "sparse")
    assert ".option klu" not in sparse and ".nodeset" not in sparse


def test_each_bank_takes_its_own_range_bits(tmp_path):
    env = {"baud": 1.25e9, "dir": tmp_path, "header": tmp_path / "header.spice", "vdd": 1.8}
    deck, _, _ = lane.slice_deck(env, ".include cells.spice", TRAINED, 20, ["cp"], "ranges")
    lines = deck.replace("\n+", " ").splitlines()
    even = next(line for line in lines if line.startswith("xbank_e")).split()
    odd = next(line for line in lines if line.startswith("xbank_o")).split()
    # rng_h and rng_l follow the 24 code bits, which follow the first eight nodes
    assert even[1 + 8 + 24:1 + 8 + 26] == ["0", "vdd"]
    assert odd[1 + 8 + 24:1 + 8 + 26] == ["0", "0"]


def test_own_search_gives_every_code_the_deck_needs(tmp_path, monkeypatch):
    env = {"baud": 1.25e9, "dir": tmp_path, "header": tmp_path / "header.spice", "vdd": 1.8, "name": "ss_cold"}
    monkeypatch.setattr(lane.clock_path, "search_code", lambda *args: (250, 625.1e6))
    monkeypatch.setattr(lane, "fine_table", lambda *args: [0.035 * code for code in range(8)])
    monkeypatch.setattr(lane, "threshold_transfer", lambda *args: (2.7e-3, 0.0))
    medians = {-3: -0.2, -1: -0.066, 1: 0.066, 3: 0.2}
    monkeypatch.setattr(lane, "phase_run", lambda *args: ({"medians": medians}, 0.30, 1.1))
    codes = lane.searched_codes(env, ".include cells.spice", lambda text: None)
    assert set(codes) == set(lane.CODE_KEYS) and codes["odd_first"] is None
    assert codes["ring"] == 250 and (codes["eh"], codes["em"], codes["el"]) == (49, 0, -49)
    assert (codes["inj"], codes["pw"]) == (DEFAULTS["inj"], DEFAULTS["pw"])
    lane.slice_deck(env, ".include cells.spice", codes, 20, ["cp"], "fallback")
