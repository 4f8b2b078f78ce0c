"""ctypes front of the C++ model core (model/build/libcrux_model.so)."""

import ctypes
import shutil
import subprocess
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LIBRARY = HERE / "build" / "libcrux_model.so"
SLICERS = ("even_upper", "even_middle", "even_lower", "odd_upper", "odd_middle", "odd_lower")
RING_EDGES, EVEN_SAMPLES, ODD_SAMPLES, ERRORS, DETECTION_TIMES, DETECTION_EARLY = range(6)
PATTERN_DENSITY = 64 / 127

_DOUBLES = np.ctypeslib.ndpointer(dtype=np.float64, flags="C_CONTIGUOUS")
_INTS = np.ctypeslib.ndpointer(dtype=np.intc, flags="C_CONTIGUOUS")
_library = None


class ModelError(Exception):
    """The model could not be built, or refused its input."""


def build():
    """Builds the library through model/Makefile; a missing compiler is an error, not a skip."""
    for tool in ("make", "g++"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found, so the model cannot be built")
    result = subprocess.run(["make", "-C", str(HERE), "--no-print-directory"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model build failed:\n{result.stdout}{result.stderr}")
    return LIBRARY


def library():
    global _library
    if _library is None:
        lib = ctypes.CDLL(str(build()))
        signatures = {
            "crux_error": (ctypes.c_char_p, []),
            "crux_corner_read": (ctypes.c_void_p, [ctypes.c_char_p]),
            "crux_corner_free": (None, [ctypes.c_void_p]),
            "crux_corner_set": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_char_p, ctypes.c_double]),
            "crux_corner_get": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_char_p,
                                               ctypes.POINTER(ctypes.c_double)]),
            "crux_ctle_filter": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double, _DOUBLES, ctypes.c_long]),
            "crux_threshold_mv": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_int,
                                                 ctypes.POINTER(ctypes.c_double)]),
            "crux_decide": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_int,
                                           ctypes.c_double]),
            "crux_choose_edges": (ctypes.c_int, [ctypes.c_double, ctypes.POINTER(ctypes.c_int),
                                                 ctypes.POINTER(ctypes.c_int)]),
            "crux_middle_crossings": (ctypes.c_long, [_INTS, ctypes.c_long, ctypes.c_double, ctypes.c_double,
                                                      _DOUBLES, ctypes.c_long]),
            "crux_clock_new": (ctypes.c_void_p, [ctypes.c_void_p, ctypes.c_double, ctypes.c_double,
                                                 ctypes.c_int, ctypes.c_int, ctypes.c_int]),
            "crux_clock_free": (None, [ctypes.c_void_p]),
            "crux_clock_inject": (ctypes.c_int, [ctypes.c_void_p, _DOUBLES, ctypes.c_long]),
            "crux_clock_run_to": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double]),
            "crux_clock_output": (ctypes.c_long, [ctypes.c_void_p, ctypes.c_int, _DOUBLES, ctypes.c_long]),
            "AMI_Init": (ctypes.c_long, [_DOUBLES, ctypes.c_long, ctypes.c_long, ctypes.c_double,
                                         ctypes.c_double, ctypes.c_char_p,
                                         ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                                         ctypes.POINTER(ctypes.c_char_p)]),
            "AMI_GetWave": (ctypes.c_long, [_DOUBLES, ctypes.c_long, _DOUBLES,
                                            ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]),
            "AMI_Close": (ctypes.c_long, [ctypes.c_void_p]),
        }
        for name, (result, arguments) in signatures.items():
            function = getattr(lib, name)
            function.restype = result
            function.argtypes = arguments
        _library = lib
    return _library


def _failed():
    return ModelError(library().crux_error().decode())


# CORNER
class Corner:
    """One corner's parameters, read from a key = value file."""

    def __init__(self, path):
        self._handle = library().crux_corner_read(str(path).encode())
        if not self._handle:
            raise _failed()

    def __del__(self):
        if getattr(self, "_handle", None) and _library is not None:
            _library.crux_corner_free(self._handle)

    def __getitem__(self, key):
        value = ctypes.c_double()
        if not library().crux_corner_get(self._handle, key.encode(), ctypes.byref(value)):
            raise _failed()
        return value.value

    def __setitem__(self, key, value):
        if not library().crux_corner_set(self._handle, key.encode(), float(value)):
            raise _failed()


# BLOCKS
def ctle(corner, step, wave):
    """The CTLE's output for a waveform on a uniform step (s), from rest."""
    out = np.array(wave, dtype=np.float64)
    if not library().crux_ctle_filter(corner._handle, step, out, out.size):
        raise _failed()
    return out


def threshold_mv(corner, slicer, code, range_bit=False):
    value = ctypes.c_double()
    if not library().crux_threshold_mv(corner._handle, SLICERS.index(slicer), int(code), int(range_bit),
                                       ctypes.byref(value)):
        raise _failed()
    return value.value


def decide(corner, slicer, code, range_bit, input_mv):
    """The slicer's decision on a differential input (mV): True above its threshold."""
    result = library().crux_decide(corner._handle, SLICERS.index(slicer), int(code), int(range_bit),
                                   float(input_mv))
    if result < 0:
        raise _failed()
    return bool(result)


def choose_edges(handoff_ui):
    even, odd = ctypes.c_int(), ctypes.c_int()
    library().crux_choose_edges(float(handoff_ui), ctypes.byref(even), ctypes.byref(odd))
    return even.value, odd.value


def middle_crossings(symbols, ui, edge_ui):
    symbols = np.ascontiguousarray(symbols, dtype=np.intc)
    times = np.empty(max(symbols.size, 1))
    count = library().crux_middle_crossings(symbols, symbols.size, ui, edge_ui, times, times.size)
    if count < 0:
        raise _failed()
    return times[:count]


# CLOCK
class Clock:
    """The injection-locked ring, driven by middle crossings of the data."""

    def __init__(self, corner, ui, start_phase_ui=0.0, phase_sel=0, fine=0, pdtrim=0):
        self._corner = corner
        self._handle = library().crux_clock_new(corner._handle, ui, start_phase_ui, phase_sel, fine, pdtrim)
        if not self._handle:
            raise _failed()

    def __del__(self):
        if getattr(self, "_handle", None) and _library is not None:
            _library.crux_clock_free(self._handle)

    def inject(self, crossings):
        crossings = np.ascontiguousarray(crossings, dtype=np.float64)
        if not library().crux_clock_inject(self._handle, crossings, crossings.size):
            raise _failed()

    def run_to(self, time):
        if not library().crux_clock_run_to(self._handle, time):
            raise _failed()

    def _output(self, which):
        count = library().crux_clock_output(self._handle, which, np.empty(1), 0)
        values = np.empty(max(count, 1))
        if count < 0 or library().crux_clock_output(self._handle, which, values, count) != count:
            raise _failed()
        return values[:count]

    def ring_edges(self):
        return self._output(RING_EDGES)

    def samples(self, bank):
        return self._output((EVEN_SAMPLES, ODD_SAMPLES)[bank])

    def errors_ui(self):
        return self._output(ERRORS)

    def detections(self):
        return self._output(DETECTION_TIMES), self._output(DETECTION_EARLY).astype(bool)


# IBIS-AMI
class Ami:
    """The IBIS-AMI entry points called as an EDA tool would call them."""

    def __init__(self, corner_file, sample_interval, bit_time, impulse=None, **codes):
        leaves = "".join(f" ({name} {value})" for name, value in codes.items())
        self.parameters = f'(crux_ring (corner_file "{corner_file}"){leaves})'.encode()
        self.impulse = np.array([0.0] if impulse is None else impulse, dtype=np.float64)
        out, message, memory = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
        ok = library().AMI_Init(self.impulse, self.impulse.size, 0, sample_interval, bit_time,
                                self.parameters, ctypes.byref(out), ctypes.byref(memory),
                                ctypes.byref(message))
        if not ok:
            raise ModelError((message.value or b"AMI_Init failed").decode())
        self._memory = memory

    def get_wave(self, wave):
        """(equalised wave, clock times) for one block."""
        wave = np.array(wave, dtype=np.float64)
        clock_times = np.empty(wave.size + 1)
        out = ctypes.c_char_p()
        if not library().AMI_GetWave(wave, wave.size, clock_times, ctypes.byref(out), self._memory):
            raise ModelError("AMI_GetWave failed")
        return wave, clock_times[:int(np.argmax(clock_times == -1))]

    def close(self):
        if self._memory:
            library().AMI_Close(self._memory)
            self._memory = None
