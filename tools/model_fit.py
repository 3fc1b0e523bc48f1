import math
from pathlib import Path

import numpy as np

FIXED_UNITS = 15
CENTRE_HZ = 2.5e6
FIT_BAND_HZ = (0.9e6, 4.5e6)

# differential nodes as the probe deck names them: inputs, stage 1, int1 and int2 (the outputs)
INPUTS = ["ui", "uq"]
STATES = ["si", "sq", "bi", "bq", "oi", "oq"]
NODES = INPUTS + STATES

# each integrator's output and the rates that feed it, as (rate, node)
EQUATIONS = {
    "si": [("s1_in_i", "ui"), ("s1_damp_i", "si"), ("s1_cross_i", "sq")],
    "sq": [("s1_in_q", "uq"), ("s1_damp_q", "sq"), ("s1_cross_q", "si")],
    "bi": [("b1_in_i", "si"), ("b1_damp_i", "bi"), ("b1_back_i", "oi"), ("b1_cross_i", "bq")],
    "bq": [("b1_in_q", "sq"), ("b1_damp_q", "bq"), ("b1_back_q", "oq"), ("b1_cross_q", "bi")],
    "oi": [("b2_in_i", "bi"), ("b2_damp_i", "oi"), ("b2_cross_i", "oq")],
    "oq": [("b2_in_q", "bq"), ("b2_damp_q", "oq"), ("b2_cross_q", "oi")],
}
RATES = [rate for terms in EQUATIONS.values() for rate, _ in terms]

# the shift, the prototype's cutoff and its damping written as rates
W_O = 2 * math.pi * 1.5e6
W_C = 2 * math.pi * 2.5e6
PLAN = {
    "s1_in_i": -2 * W_O, "s1_damp_i": -W_O, "s1_cross_i": -W_C,
    "s1_in_q": -2 * W_O, "s1_damp_q": -W_O, "s1_cross_q": W_C,
    "b1_in_i": -W_O, "b1_damp_i": -W_O, "b1_back_i": W_O, "b1_cross_i": -W_C,
    "b1_in_q": -W_O, "b1_damp_q": -W_O, "b1_back_q": W_O, "b1_cross_q": W_C,
    "b2_in_i": -W_O, "b2_damp_i": 0.0, "b2_cross_i": -W_C,
    "b2_in_q": -W_O, "b2_damp_q": 0.0, "b2_cross_q": W_C,
}


class ModelError(Exception):
    pass


# simulator data

def read_ac_table(path, columns=NODES):
    """Frequency and complex columns of an ngspice wrdata file of an ac run (one scale, vector names)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"no simulator output: {error}") from None
    if not lines:
        raise ModelError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "frequency" or len(names) % 2 != 1 or names[1::2] != names[2::2]:
        raise ModelError(f"{path} does not start with a complex ac header")
    vectors = names[1::2]
    for column in columns:
        if column not in vectors:
            raise ModelError(f"{path} has no column {column}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise ModelError(f"{path} is not a table of {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a non-number")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequency does not rise")
    table = {}
    for column in columns:
        index = 1 + 2 * vectors.index(column)
        table[column] = data[:, index] + 1j * data[:, index + 1]
    return frequency, table


# parameter fit

def fit_rates(frequency, drives, band=FIT_BAND_HZ):
    """Rates of every integrator by least squares on j*w*x = sum(rate * node), over the band.

    drives holds one table a drive (I alone, Q alone) on the same frequencies. Returns the rates
    and each equation's residual, the norm of the misfit over the norm of j*w*x.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"only {np.count_nonzero(inside)} points between {band[0]:g} and {band[1]:g} Hz")
    if not drives:
        raise ModelError("no drive to fit")

    rates, residuals = {}, {}
    for target, terms in EQUATIONS.items():
        rows, wanted = [], []
        for table in drives:
            derivative = 2j * math.pi * frequency[inside] * table[target][inside]
            nodes = np.stack([table[node][inside] for _, node in terms], axis=1)
            rows.append(np.vstack([nodes.real, nodes.imag]))
            wanted.append(np.concatenate([derivative.real, derivative.imag]))
        rows, wanted = np.vstack(rows), np.concatenate(wanted)
        if np.linalg.matrix_rank(rows) < len(terms):
            raise ModelError(f"the nodes that feed {target} do not tell its rates apart")
        solution = np.linalg.lstsq(rows, wanted, rcond=None)[0]
        size = np.linalg.norm(wanted)
        if not size > 0:
            raise ModelError(f"{target} carries no signal")
        residuals[target] = float(np.linalg.norm(rows @ solution - wanted) / size)
        rates.update({rate: float(value) for (rate, _), value in zip(terms, solution)})
    return rates, residuals


# the model's equations, solved in the frequency domain

def code_scale(code, code_measured):
    return (FIXED_UNITS + code_measured) / (FIXED_UNITS + code)


def state_matrices(rates, scale=1.0):
    """A and B of dx/dt = A x + B u, x over STATES and u over INPUTS."""
    missing = [rate for rate in RATES if rate not in rates]
    if missing:
        raise ModelError(f"no rate {missing[0]}")
    a = np.zeros((len(STATES), len(STATES)))
    b = np.zeros((len(STATES), len(INPUTS)))
    for row, target in enumerate(STATES):
        for rate, node in EQUATIONS[target]:
            if node in STATES:
                a[row, STATES.index(node)] += scale * rates[rate]
            else:
                b[row, INPUTS.index(node)] += scale * rates[rate]
    return a, b


def response(rates, frequency, scale=1.0):
    """Complex response of every state to each input alone: shape (frequencies, states, inputs)."""
    a, b = state_matrices(rates, scale)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    system = 2j * math.pi * frequency[:, None, None] * np.eye(len(STATES)) - a
    return np.linalg.solve(system, np.broadcast_to(b, (frequency.size,) + b.shape))


def quadrature(h_from_i, h_from_q):
    """Wanted and image output under quadrature drive, from the responses to I alone and Q alone.

    The wanted tone has Q lagging I by 90 degrees (+2.5 MHz), the image Q leading.
    """
    return h_from_i - 1j * h_from_q, h_from_i + 1j * h_from_q


def rejection_db(wanted, image):
    wanted, image = abs(wanted), abs(image)
    if not (math.isfinite(wanted) and math.isfinite(image)) or wanted <= 0 or image <= 0:
        raise ModelError(f"no tone to compare: wanted {wanted:g}, image {image:g}")
    return 20 * math.log10(wanted / image)


def worse_path(rejections):
    """Path and value of the lower image rejection; a tie goes to I."""
    if set(rejections) != {"i", "q"}:
        raise ModelError(f"need paths i and q, have {sorted(rejections)}")
    for path, value in rejections.items():
        if not math.isfinite(value):
            raise ModelError(f"path {path} rejection is {value}")
    path = "q" if rejections["q"] < rejections["i"] else "i"
    return path, rejections[path]


def model_rejection(rates, frequency=CENTRE_HZ, scale=1.0):
    """Image rejection of each output path of the model at one frequency."""
    h = response(rates, frequency, scale)[0]
    out = {"i": STATES.index("oi"), "q": STATES.index("oq")}
    result = {}
    for path, row in out.items():
        wanted, image = quadrature(h[row, 0], h[row, 1])
        result[path] = rejection_db(wanted, image)
    return result


def transistor_rejection(frequency, drive_i, drive_q, at=CENTRE_HZ):
    """Image rejection of each output path from the ac runs with I and Q driven alone.

    The Q run drives Q as the wanted tone does (lagging I), so the wanted output is the sum of
    the two runs and the image output their difference.
    """
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise ModelError(f"no ac point at {at:g} Hz (nearest {frequency[index]:g} Hz)")
    result = {}
    for path in ("i", "q"):
        node = "o" + path
        wanted = drive_i[node][index] + drive_q[node][index]
        image = drive_i[node][index] - drive_q[node][index]
        result[path] = rejection_db(wanted, image)
    return result


# parameter file

def write_params(path, rates, code_measured):
    lines = [f"code_measured {code_measured:d}"]
    for rate in RATES:
        value = rates[rate]
        if not math.isfinite(value):
            raise ModelError(f"rate {rate} is {value}")
        lines.append(f"{rate} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Rates and the code they were measured at, every name exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"no parameter file: {error}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: not a name and a value")
        name, word = words
        if name not in RATES and name != "code_measured":
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise ModelError(f"{path}:{number}: {word} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{path}:{number}: {name} is {word}")
    missing = [name for name in ["code_measured"] + RATES if name not in values]
    if missing:
        raise ModelError(f"{path}: no {missing[0]}")
    code = values.pop("code_measured")
    if code != int(code) or not 0 <= code <= 15:
        raise ModelError(f"{path}: code_measured {code:g} is not a code")
    return values, int(code)


# code search

def log_points(start, stop, per_decade):
    """Frequencies of an ngspice "ac dec" sweep."""
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def crossing(frequency, gain, level, rising):
    """First rising or last falling crossing of level, linearly interpolated, as ngspice's meas when."""
    above = gain >= level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
        index = found[0] if found.size else None
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
        index = found[-1] if found.size else None
    if index is None:
        raise ModelError("no -3 dB edge")
    f0, f1, g0, g1 = frequency[index], frequency[index + 1], gain[index], gain[index + 1]
    return f0 + (level - g0) * (f1 - f0) / (g1 - g0)


def centre(frequency, gain, window=(0.5e6, 6e6)):
    """Mean of the edges 3 dB below the largest gain inside the window."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 3 or not np.all(np.isfinite(gain)):
        raise ModelError("gain curve is empty or broken")
    inside = (frequency >= window[0]) & (frequency <= window[1])
    if not np.any(inside):
        raise ModelError("no point inside the peak window")
    level = gain[inside].max() / math.sqrt(2)
    return (crossing(frequency, gain, level, True) + crossing(frequency, gain, level, False)) / 2


def closest_code(centres, target=CENTRE_HZ):
    """The code whose centre lies closest to the target, the lower code on a tie."""
    if not centres:
        raise ModelError("no centre to choose from")
    return min(sorted(centres), key=lambda code: abs(centres[code] - target))
