#------------------------------------------------------------------------------
# model.py : regulator model fit from block simulations
#------------------------------------------------------------------------------
"""Netlist rewriting, block admittances and the fit of the Verilog-A model."""

import math
import re

import numpy as np

from .wrdata import WrdataError, read_columns


class ModelError(ValueError):
    pass


#------------------------------------------------------------------------------
# netlist text
#------------------------------------------------------------------------------
def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines kept."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """(ports, body lines) of one subcircuit definition."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return ports, lines[start + 1:end]
            raise ModelError(f"subcircuit {name} has no .ends")
    raise ModelError(f"no subcircuit {name}")


def instance(line):
    """(name, nodes, cell) of an X line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if len(plain) < 2:
        raise ModelError(f"instance without nodes: {line.strip()}")
    return words[0], plain[:-1], plain[-1]


def split_core(core_text, cells_text, splits, core="ldo_core", name="ldo_core_probe"):
    """The core with a block's pin moved onto a net of its own.

    splits maps (cell, pin) to the new net. The pin's old net and the new one
    are both added to the ports, so a bench can join them again as it likes.
    """
    ports, body = subckt(core_text, core)
    extra, done = [], set()
    lines = []
    for line in body:
        found = instance(line)
        if found is not None:
            label, nodes, cell = found
            for (block, pin), net in splits.items():
                if block.lower() != cell.lower():
                    continue
                pins = [word.lower() for word in subckt(cells_text, block)[0]]
                if pin.lower() not in pins or len(pins) != len(nodes):
                    raise ModelError(f"{label}: {block} has no pin {pin} or other ports than its definition")
                index = pins.index(pin.lower())
                extra += [node for node in (nodes[index], net) if node not in ports + extra]
                nodes = nodes[:index] + [net] + nodes[index + 1:]
                done.add((block, pin))
            line = " ".join([label, *nodes, cell] + [word for word in line.split()[1:] if "=" in word])
        lines.append(line)
    if missing := set(splits) - done:
        raise ModelError(f"the core instantiates no {sorted(missing)}")
    return "\n".join([f".subckt {name} {' '.join(ports + extra)}", *lines, f".ends {name}", ""]), ports + extra


def core_cells(core_text, core="ldo_core"):
    """The cells that the core instantiates."""
    return [found[2] for found in map(instance, subckt(core_text, core)[1]) if found]


def bench_frame(deck_text, defined, core="ldo_core"):
    """A bench deck's circuit, less its title, control block, core include and
    the parameters that the header defines. Returns (lines, the core's
    instance as (name, {port: node}) once the core's ports are known)."""
    lines, control = [], False
    for line in logical_lines(deck_text)[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if word == ".end":
            break
        if word.startswith(".inc") and core in line:
            continue
        if word == ".param":
            names = re.findall(r"(\w+)\s*=", line)
            if names and all(name.lower() in defined for name in names):
                continue
        lines.append(line)
    found = [(index, instance(line)) for index, line in enumerate(lines) if instance(line) and instance(line)[2].lower() == core]
    if len(found) != 1:
        raise ModelError(f"the bench instantiates {core} {len(found)} times, not once")
    return lines, found[0]


#------------------------------------------------------------------------------
# simulator output
#------------------------------------------------------------------------------
VALUE = re.compile(r"^\s*([A-Za-z_][\w.#()]*)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """{name: float} of the lines 'name = number' in a log; the last one wins."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"{match.group(1)} is not a number: {match.group(2)!r}") from error
    if missing := [name for name in names if name not in found]:
        raise ModelError(f"the log lacks {', '.join(missing)}")
    if bad := [name for name, value in found.items() if not math.isfinite(value)]:
        raise ModelError(f"the log gives no finite {', '.join(bad)}")
    return found


def read_table(path):
    """(scale, {name: real array}) of a real wrdata table with wr_singlescale and wr_vecnames."""
    try:
        header, table = read_columns(path, lambda names: len(names) >= 2, "has no scale and vector")
    except WrdataError as error:
        raise ModelError(str(error)) from error
    return table[:, 0], {name: table[:, 1 + k] for k, name in enumerate(header[1:])}


#------------------------------------------------------------------------------
# fits of one response
#------------------------------------------------------------------------------
def _band(freq, data, band):
    freq = np.asarray(freq, dtype=float)
    data = np.asarray(data, dtype=complex)
    if freq.ndim != 1 or freq.shape != data.shape:
        raise ModelError("frequency and response differ in length")
    if not np.all(np.isfinite(data)) or np.any(np.diff(freq) <= 0):
        raise ModelError("the response is not finite, or the frequency does not rise")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    if np.any(np.abs(data[inside]) == 0):
        raise ModelError("the response is zero inside the band")
    return freq[inside], data[inside]


def _linear(basis, data):
    """Real coefficients of complex basis columns, least squares relative to |data|."""
    weight = 1 / np.abs(data)
    matrix = basis * weight[:, None]
    target = data * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    coefficients, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    return coefficients


def _relative_error(model, data):
    return float(np.sqrt(np.mean(np.abs(model / data - 1) ** 2)))


def _scan(cost, low, high, points=60, log=True):
    """Minimum of a one-variable cost over a grid, refined by golden sections."""
    grid = np.geomspace(low, high, points) if log else np.linspace(low, high, points)
    values = [cost(x) for x in grid]
    best = int(np.argmin(values))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, points - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if cost(inner_left) < cost(inner_right):
            right = inner_right
        else:
            left = inner_left
    return (left + right) / 2


def fit_conductance(freq, y, band):
    """(g, c) of y = g + j w c."""
    freq, y = _band(freq, y, band)
    w = 2 * np.pi * freq
    g, c = _linear(np.column_stack([np.ones_like(w), 1j * w]), y)
    return float(g), float(c)


def fit_one_pole(freq, h, band):
    """(gain, pole in Hz) of h = gain / (1 + j f / pole)."""
    freq, h = _band(freq, h, band)
    inverse = 1 / h
    a, b = _linear(np.column_stack([np.ones_like(freq), 1j * freq]), inverse)
    if a == 0 or b <= 0 and a > 0 or b >= 0 and a < 0:
        raise ModelError("the response has no pole in the band")
    return float(1 / a), float(a / b)


def amplifier_shape(freq, f_mirror, f_fold, t_zero=0.0):
    """Transconductance over its low-frequency value: half the signal crosses
    a mirror pole, all of it a folding-node pole and a feedforward zero."""
    s = 1j * np.asarray(freq, dtype=float)
    return 0.5 * (1 + 1 / (1 + s / f_mirror)) * (1 - 2 * np.pi * s * t_zero) / (1 + s / f_fold)


def fit_amplifier(freq, h, band):
    """(gm, f_mirror, f_fold, t_zero) of h = gm * amplifier_shape(f)."""
    freq, h = _band(freq, h, band)

    def solve(f_mirror, f_fold, t_zero):
        shape = amplifier_shape(freq, f_mirror, f_fold, t_zero)
        gm = _linear(shape[:, None], h)[0]
        return gm, _relative_error(gm * shape, h)

    top = 1e3 * freq[-1]
    poles = np.geomspace(freq[0], top, 24)
    zeros = np.linspace(-1, 1, 21) / (2 * np.pi * freq[-1])
    costs = np.array([[[solve(m, f, t)[1] for t in zeros] for f in poles] for m in poles])
    m, f, t = np.unravel_index(np.argmin(costs), costs.shape)
    f_mirror, f_fold, t_zero = poles[m], poles[f], zeros[t]
    step = 2 * (zeros[1] - zeros[0])
    for _ in range(16):
        f_mirror = _scan(lambda x: solve(x, f_fold, t_zero)[1], f_mirror / 2, min(f_mirror * 2, top), 20)
        f_fold = _scan(lambda x: solve(f_mirror, x, t_zero)[1], f_fold / 2, min(f_fold * 2, top), 20)
        t_zero = _scan(lambda x: solve(f_mirror, f_fold, x)[1], t_zero - step, t_zero + step, 20, log=False)
        step *= 0.7
    gm, _ = solve(f_mirror, f_fold, t_zero)
    return float(gm), float(f_mirror), float(f_fold), float(t_zero)


def fit_miller(freq, y, band, corner=None):
    """(g, c, c_miller, corner) of y = g + j w (c + c_miller / (1 + j f / corner)),
    with the corner searched for where none is given."""
    freq, y = _band(freq, y, band)
    w = 2 * np.pi * freq

    def solve(corner):
        basis = np.column_stack([np.ones_like(w), 1j * w, 1j * w / (1 + 1j * freq / corner)])
        coefficients = _linear(basis, y)
        return coefficients, _relative_error(basis @ coefficients, y)

    if corner is None:
        corner = _scan(lambda x: solve(x)[1], freq[0] / 10, freq[-1] * 100)
    (g, c, c_miller), _ = solve(corner)
    return float(g), float(c), float(c_miller), float(corner)


def rational_response(freq, denominator, numerator, direct, slope, scale_hz):
    """y = numerator(s) / denominator(s) + direct + slope * s, s = j f / scale_hz,
    coefficients lowest power first and the denominator's top one left out."""
    s = 1j * np.asarray(freq, dtype=float) / scale_hz
    top = len(denominator)
    below = np.polyval(np.concatenate([[1.0], denominator[::-1]]), s)
    above = np.polyval(np.asarray(numerator)[::-1], s) if len(numerator) else 0 * s
    if len(numerator) > top:
        raise ModelError("the numerator is above the denominator's order")
    return above / below + direct + slope * s


def fit_rational(freq, y, band, order, scale_hz=1e6, iterations=40, floor=0.02):
    """(denominator, numerator, direct, slope, error) of y by vector fitting.

    The poles are kept in the left half plane and in conjugate pairs, so the
    coefficients are real. Misfit is weighed against |y|, but never against
    less than floor times its largest value, so a notch does not rule the
    fit; error is the largest such misfit in the band.
    """
    freq, y = _band(freq, y, band)
    magnitude = float(np.max(np.abs(y)))
    s = 1j * freq / scale_hz
    both_s = np.concatenate([s, np.conj(s)])
    both_y = np.concatenate([y, np.conj(y)]) / magnitude
    weight = 1 / np.maximum(np.abs(both_y), floor)
    # start from lightly damped pairs spread over the band, and a real pole
    # for an odd order
    spread = np.geomspace(freq[0], freq[-1], max(order // 2, 1)) / scale_hz
    poles = np.concatenate([[-0.01 * f + 1j * f, -0.01 * f - 1j * f] for f in spread])[:order]
    if order % 2:
        poles = np.concatenate([poles[:order - 1], [-np.sqrt(freq[0] * freq[-1]) / scale_hz + 0j]])
    for _ in range(iterations):
        partial = np.column_stack([1 / (both_s - pole) for pole in poles])
        basis = np.hstack([partial, np.ones((both_s.size, 1)), both_s[:, None], -both_y[:, None] * partial])
        solution, *_ = np.linalg.lstsq(basis * weight[:, None], both_y * weight, rcond=None)
        relocation = np.diag(poles) - np.outer(np.ones(order), solution[order + 2:])
        poles = np.linalg.eigvals(relocation)
        poles = np.where(poles.real > 0, -poles.real, poles.real) + 1j * poles.imag
        poles = np.where(np.abs(poles.real) < 1e-9, -1e-9, poles.real) + 1j * poles.imag
    denominator = np.real(np.poly(poles))[::-1][:-1]

    # real numerator, direct and slope terms for the poles found
    below = np.polyval(np.concatenate([[1.0], denominator[::-1]]), s)
    columns = np.column_stack([s**k / below for k in range(order)] + [np.ones_like(s), s])
    scale = np.maximum(np.abs(y) / magnitude, floor)
    rows = columns / scale[:, None]
    target = y / magnitude / scale
    coefficients, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
    numerator = coefficients[:order] * magnitude
    direct, slope = coefficients[order] * magnitude, coefficients[order + 1] * magnitude
    model = rational_response(freq, denominator, numerator, direct, slope, scale_hz)
    return denominator, numerator, float(direct), float(slope), float(np.max(np.abs(model - y) / (scale * magnitude)))


def fit_low_pass(freq, y, band):
    """(g, corner, c) of y = g / (1 + j f / corner) + j w c."""
    freq, y = _band(freq, y, band)
    w = 2 * np.pi * freq

    def solve(corner):
        basis = np.column_stack([1 / (1 + 1j * freq / corner), 1j * w])
        coefficients = _linear(basis, y)
        return coefficients, _relative_error(basis @ coefficients, y)

    corner = _scan(lambda x: solve(x)[1], freq[0] / 10, freq[-1] * 100)
    (g, c), _ = solve(corner)
    return float(g), float(corner), float(c)


def fit_compensation(freq, y, band):
    """(r, c, c_parallel, g_parallel) of y = 1 / (r + 1 / (j w c)) + g_parallel + j w c_parallel."""
    freq, y = _band(freq, y, band)
    w = 2 * np.pi * freq

    def solve(c_parallel, g_parallel):
        impedance = 1 / (y - g_parallel - 1j * w * c_parallel)
        r, elastance = _linear(np.column_stack([np.ones_like(w), 1 / (1j * w)]), impedance)
        model = 1 / (r + elastance / (1j * w)) + g_parallel + 1j * w * c_parallel
        return r, elastance, _relative_error(model, y)

    # The series branch is nearly a capacitor at the bottom of the band, so
    # the conductance there is the parallel one, refined as the rest settles.
    c_high = max(float(y[-1].imag / w[-1]), 1e-18)
    g_parallel, c_parallel = 0.0, 0.0
    for _ in range(6):
        c_parallel = _scan(lambda x: solve(x, g_parallel)[2], 0, c_high, 60, log=False)
        r, elastance, _ = solve(c_parallel, g_parallel)
        series = 1 / (r + elastance / (1j * w))
        g_parallel = float(np.mean((y - series - 1j * w * c_parallel).real[:3]))
    r, elastance, _ = solve(c_parallel, g_parallel)
    if r <= 0 or elastance <= 0:
        raise ModelError("the network is not a resistor in series with a capacitor")
    return float(r), float(1 / elastance), float(c_parallel), g_parallel


def high_pass(freq, corner):
    """Share of the supply that a node tied to it through a pole at corner misses."""
    s = 1j * np.asarray(freq, dtype=float)
    return (s / corner) / (1 + s / corner)


def _two_corners(freq, y, basis_for):
    """Two corners, lower first, and the coefficients that fit y on basis_for(low, high)."""

    def solve(low, high):
        basis = basis_for(low, high)
        coefficients = _linear(basis, y)
        return coefficients, _relative_error(basis @ coefficients, y)

    grid = np.geomspace(freq[0] / 10, freq[-1] * 100, 36)
    costs = np.full((grid.size, grid.size), np.inf)
    for i, low in enumerate(grid):
        for j in range(i + 1, grid.size):
            costs[i, j] = solve(low, grid[j])[1]
    i, j = np.unravel_index(np.argmin(costs), costs.shape)
    low, high = grid[i], grid[j]
    for _ in range(4):
        low = _scan(lambda x: solve(x, high)[1], low / 3, min(low * 3, high), 20)
        high = _scan(lambda x: solve(low, x)[1], max(high / 3, low), high * 3, 20)
    return low, high, solve(low, high)[0]


def fit_source(freq, y, band):
    """(g, c, [(gm, corner), (gm, corner)]) of y = g + j w c + sum of gm * high_pass(f, corner)."""
    freq, y = _band(freq, y, band)
    w = 2 * np.pi * freq
    low, high, (g, c, gm_low, gm_high) = _two_corners(freq, y, lambda low, high: np.column_stack(
        [np.ones_like(w), 1j * w, high_pass(freq, low), high_pass(freq, high)]))
    return float(g), float(c), [(float(gm_low), float(low)), (float(gm_high), float(high))]


def fit_pickup(freq, y, band):
    """(c_direct, c_pickup, corner) of y = j w (c_direct + c_pickup * high_pass(f, corner))."""
    freq, y = _band(freq, y, band)
    w = 2 * np.pi * freq

    def solve(corner):
        basis = np.column_stack([1j * w, 1j * w * high_pass(freq, corner)])
        coefficients = _linear(basis, y)
        return coefficients, _relative_error(basis @ coefficients, y)

    corner = _scan(lambda x: solve(x)[1], freq[0] / 10, freq[-1] * 100)
    (c_direct, c_pickup), _ = solve(corner)
    return float(c_direct), float(c_pickup), float(corner)

#------------------------------------------------------------------------------
# pass law
#------------------------------------------------------------------------------
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def _softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def pass_current(vsg, vsd, law, thermal):
    """Pass current of the model's law, as va/ldo_model.va writes it."""
    vsd = np.asarray(vsd, dtype=float)
    drive = (np.asarray(vsg, dtype=float) + law["dibl"] * vsd - law["v_th"]) / (2 * law["slope"] * thermal)
    soft = _softplus(drive)
    i_sat = law["i_spec"] * soft**2 + 1e-15
    return i_sat * np.tanh(vsd / (law["ron"] * i_sat))


def fit_pass_law(point, sweep, ron, temp):
    """i_spec, v_th, slope and dibl through the operating point's current,
    gm and gds, with the slope that best follows the load sweep."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    current, gm, gds, vsg, vsd = (point[name] for name in ("current", "gm", "gds", "vsg", "vsd"))
    if min(current, gm, gds, vsd, ron) <= 0:
        raise ModelError("the pass operating point needs positive current, gm, gds, Vsd and Ron")
    if vsd / ron <= current:
        raise ModelError(f"Ron {ron:.4g} ohm can't carry {current:.4g} A at Vsd {vsd:.4g} V")

    # saturation current under the triode limit
    low, high = current, current * 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(vsd / (ron * middle)) < current:
            low = middle
        else:
            high = middle
    i_sat = math.sqrt(low * high)
    u = vsd / (ron * i_sat)
    share = math.tanh(u) - u / math.cosh(u) ** 2
    gm_sat = gm / share
    gds_sat = (gds - 1 / (ron * math.cosh(u) ** 2)) / share
    if gds_sat <= 0:
        raise ModelError("the triode limit alone exceeds the measured gds")
    dibl = gds_sat / gm_sat

    def law_for(slope):
        ratio = gm_sat * slope * thermal / i_sat
        if not 0 < ratio < 1:
            return None
        low, high = -60.0, 60.0
        for _ in range(200):
            middle = (low + high) / 2
            soft = float(_softplus(middle))
            if (1 / (1 + math.exp(-middle))) / soft > ratio:
                low = middle
            else:
                high = middle
        drive = (low + high) / 2
        soft = float(_softplus(drive))
        return {"i_spec": i_sat / soft**2, "v_th": vsg + dibl * vsd - 2 * slope * thermal * drive,
                "slope": slope, "dibl": dibl, "ron": ron}

    def cost(slope):
        law = law_for(slope)
        if law is None:
            return math.inf
        model = pass_current(sweep["vsg"], sweep["vsd"], law, thermal)
        return float(np.mean(np.log(model / sweep["current"]) ** 2))

    if len(sweep["current"]) < 3 or np.any(np.asarray(sweep["current"]) <= 0):
        raise ModelError("the load sweep needs three or more points of positive current")
    slopes = np.linspace(1.0, 3.0, 201)
    costs = [cost(slope) for slope in slopes]
    if not np.isfinite(min(costs)):
        raise ModelError("no slope factor from 1 to 3 meets the operating point's gm")
    return law_for(float(slopes[int(np.argmin(costs))])), math.sqrt(min(costs))


#------------------------------------------------------------------------------
# the model's parameters from the blocks
#------------------------------------------------------------------------------
PORTS = ("vin", "vsense", "vout", "vout_pass", "out_ota", "out", "gate_buf", "gate")

# fit bands, Hz
LOW = (1e3, 1e5)
LOOP = (1e3, 3e6)
WIDE = (1e3, 3e7)


def fit_model(freq, y, fb, op, sweep, dropout, temp):
    """(parameters of ldo_model, figures) from the blocks' admittances.

    y[(row, column)] is the current into the row's port per volt on the
    column's port, the other ports held; y[("sink", column)] is the current
    out of the pass block's ground pin. fb[column] is FB per volt on the
    column. op holds the operating point, sweep the pass law along the load
    and dropout the regulator with a reference it can't reach.
    """
    if missing := [(row, column) for row in (*PORTS, "sink") for column in PORTS if (row, column) not in y]:
        raise ModelError(f"admittances missing: {missing[:3]}")
    if missing := [column for column in PORTS if column not in fb]:
        raise ModelError(f"FB responses missing: {missing[:3]}")

    def row_sum(row):
        return sum(y[row, column] for column in PORTS)

    def gate_row(column):
        return y["gate_buf", column] + y["gate", column]

    s = 2j * np.pi * freq
    parameters = {"vin_op": op["vin"], "vout_op": op["vout"], "amp_op": op["amp"], "gate_op": op["gate"]}

    # divider, from its DC ratio and input conductance and its ratio and
    # input capacitance at the top of the band
    ratio_low, ratio_high = fb["vsense"][0].real, fb["vsense"][-1].real
    g_in = y["vsense", "vsense"][0].real
    c_in = y["vsense", "vsense"][-1].imag / (2 * np.pi * freq[-1])
    if not (0 < ratio_low < 1 and 0 < ratio_high < 1 and g_in > 0 and c_in > 0):
        raise ModelError("the divider's ratio or input admittance is out of range")
    r_top, r_bottom = (1 - ratio_low) / g_in, ratio_low / g_in
    c_top = c_in / (1 - ratio_high)
    c_bottom = c_top * (1 - ratio_high) / ratio_high
    divider = 1 / r_top + 1 / r_bottom + s * (c_top + c_bottom)

    # FB's pickup from VIN through the input pairs, a current into the divider
    c_direct, c_pickup, f_well = fit_pickup(freq, fb["vin"] * divider, WIDE)
    parameters.update(r_top=r_top, r_bottom=r_bottom, c_top=c_top, c_bottom=c_bottom,
                      c_pickup=c_pickup, c_direct=c_direct, f_well=f_well,
                      offset=ratio_low * op["vsense"] - op["ref"])

    # error amplifier
    gm_ota, f_mirror, f_fold, t_zero = fit_amplifier(freq, -y["out_ota", "vsense"] / fb["vsense"], WIDE)
    shape = amplifier_shape(freq, f_mirror, f_fold, t_zero)
    g_ota, c_ota = fit_conductance(freq, y["out_ota", "out_ota"], LOOP)
    supply = y["out_ota", "vin"] + y["out_ota", "out_ota"] + gm_ota * shape * fb["vin"]
    if gm_ota <= 0 or g_ota <= 0:
        raise ModelError("the OTA's transconductance or output conductance is not positive")

    # compensation and the rest of the OTA output node; what moves with VIN
    # alone joins the OTA's tracking error
    rz, cc, c_node, g_amp = fit_compensation(freq, y["out", "out"], (freq[0], freq[-1]))
    _, c_follower = fit_conductance(freq, -y["out", "gate_buf"], LOOP)
    g_ground, c_amp_gnd = fit_conductance(freq, row_sum("out"), LOW)
    g_limit, _ = fit_conductance(freq, y["out", "gate"], LOW)
    g_limit_drain, _ = fit_conductance(freq, y["out", "vout"] + y["out", "vout_pass"], LOW)
    # What moves with VIN alone in the OTA and at its output node, through
    # the OTA's bias, cascode and folding nodes: a fourth-order fit.
    denominator, numerator, direct, slope, supply_error = fit_rational(freq, supply + g_ground, (freq[0], 1e8), 4)
    parameters.update(gm_ota=gm_ota, f_mirror=f_mirror, f_fold=f_fold, t_zero=t_zero, ro_ota=1 / g_ota,
                      c_ota=c_ota, g_track=direct, c_track=slope / (2 * np.pi * 1e6),
                      **{f"track_a{k}": value for k, value in enumerate(denominator)},
                      **{f"track_b{k}": value for k, value in enumerate(numerator)},
                      rz=rz, cc=cc, c_amp=c_node - c_follower - c_amp_gnd, g_amp=g_amp, c_amp_gnd=c_amp_gnd,
                      g_limit=g_limit, g_limit_drain=g_limit_drain)

    # follower, current source and pass gate, one node once joined
    gm_follower, _ = fit_conductance(freq, -gate_row("out"), LOOP)
    _, c_gd = fit_conductance(freq, -gate_row("vout_pass"), LOOP)
    if gm_follower <= 0:
        raise ModelError("the follower's transconductance is not positive")

    # The row's sum holds what is tied to VSS: the follower's drain, wiring
    # and well, and the bias path, which VIN drives alone.
    g_sum, c_sum, sections = fit_source(freq, -sum(gate_row(column) for column in PORTS), WIDE)
    g_follower, c_gate_gnd = -g_sum, -c_sum

    # The rest of the diagonal is tied to VIN: the source's conductance, the
    # pass Cgs, and the source's Cgd multiplied by its mirror up to the bias
    # node's pole.
    rest = gate_row("gate_buf") + gate_row("gate") - gm_follower - g_follower - s * (c_follower + c_gate_gnd + c_gd)
    g_source, c_gate_vin, c_miller, f_miller = fit_miller(freq, rest, WIDE)
    parameters.update(gm_follower=gm_follower, g_follower=g_follower, c_follower=c_follower, g_source=g_source,
                      c_gate_vin=c_gate_vin, c_miller=c_miller, f_miller=f_miller, c_gate_gnd=c_gate_gnd, c_gd=c_gd,
                      gm_bias_low=sections[0][0], f_bias_low=sections[0][1],
                      gm_bias_high=sections[1][0], f_bias_high=sections[1][1])

    # pass array; beside its law, the disconnect switch and the leakage-
    # tracking sink draw on VOUT with VIN alone, and the sink mirror returns
    # its Cgd from VOUT multiplied up to its gate's pole
    gm_pass, _ = fit_conductance(freq, y["vout_pass", "gate"], LOW)
    gds_pass, c_output, c_sink, f_sink = fit_miller(freq, y["vout_pass", "vout_pass"] + y["vout_pass", "vout"], WIDE)
    feed = y["vout_pass", "vin"] + gm_pass + gds_pass
    feed_denominator, feed_numerator, g_feed, feed_slope, feed_error = fit_rational(freq, feed, (freq[0], 1e8), 2)
    i_array = op["i_pass"] + op["i_sink"]
    ron = (dropout["vin"] - dropout["vout"]) / dropout["current"]
    point = {"current": i_array, "gm": gm_pass, "gds": gds_pass,
             "vsg": op["vin"] - op["gate"], "vsd": op["vin"] - op["vout"]}
    law, law_error = fit_pass_law(point, sweep, ron, temp)
    parameters.update(law)
    parameters.update(c_drain=c_output - c_gd, g_feed=g_feed, c_feed=feed_slope / (2 * np.pi * 1e6),
                      feed_a0=feed_denominator[0], feed_a1=feed_denominator[1],
                      feed_b0=feed_numerator[0], feed_b1=feed_numerator[1],
                      i_sink=op["i_sink"], c_sink=c_sink, f_sink=f_sink)

    # other loads on VOUT, and the input
    g_aux, c_aux = fit_conductance(freq, y["vout", "vout"] + y["vout", "vout_pass"], LOW)
    parameters.update(i_aux=op["i_pass"] - op["i_vout"], g_aux=g_aux, c_aux=c_aux, i_ground=op["i_vin"] - i_array)

    # figures: the OTA with its real load below the compensation zero, the
    # follower with the pass gate as load
    _, c_gs = fit_conductance(freq, -y["gate", "vin"], LOOP)
    loaded = (-y["out_ota", "vsense"] / fb["vsense"]) / (y["out_ota", "out_ota"] + y["out", "out"])
    ota_gain, ota_pole = fit_one_pole(freq, loaded, (freq[0], 1e5))
    follower = -gate_row("out") / (gate_row("gate_buf") + gate_row("gate"))
    follower_gain, follower_pole = fit_one_pole(freq, follower, WIDE)
    figures = {
        "ota_gm_us": gm_ota * 1e6, "ota_ro_mohm": 1e-6 / g_ota, "ota_gain_db": 20 * math.log10(gm_ota / g_ota),
        "ota_mirror_pole_mhz": f_mirror / 1e6, "ota_fold_pole_mhz": f_fold / 1e6, "ota_zero_ns": t_zero * 1e9,
        "ota_supply_fit_error_pct": 100 * supply_error,
        "ota_loaded_gain_db": 20 * math.log10(abs(ota_gain)), "ota_loaded_pole_khz": ota_pole / 1e3,
        "comp_rz_kohm": rz / 1e3, "comp_cc_pf": cc * 1e12, "comp_zero_mhz": 1 / (2 * np.pi * rz * cc) / 1e6,
        "divider_ratio": ratio_low, "divider_ratio_high": ratio_high,
        "follower_gm_us": gm_follower * 1e6, "follower_gain": follower_gain, "follower_pole_mhz": follower_pole / 1e6,
        "follower_tracking_error_pct": 100 * g_follower / (gm_follower + g_follower + g_source),
        "pass_current_ua": i_array * 1e6, "pass_gm_ms": gm_pass * 1e3, "pass_ro_kohm": 1e-3 / gds_pass,
        "pass_gm_ro": gm_pass / gds_pass, "pass_gate_pf": (c_gs + c_gd) * 1e12, "pass_ron_ohm": ron,
        "pass_slope": law["slope"], "pass_law_error_pct": 100 * law_error,
        "pass_feed_fit_error_pct": 100 * feed_error, "sink_ua": op["i_sink"] * 1e6,
    }
    return parameters, figures


def model_card(name, parameters):
    """A .model line for ngspice, one parameter a continuation line."""
    lines = [f".model {name} ldo_model"]
    lines += [f"+ {key:<12} = {value:.10g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


def error_db(model_db, transistor_db):
    """Agreement of two figures in dB, never negative."""
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise ModelError("a PSRR figure is not finite")
    return abs(model_db - transistor_db)
