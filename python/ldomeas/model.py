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


def follow_rail(lines, rail):
    """A frame whose other sources at {vdd} follow the rail at DC only.

    Each such source becomes a unit-gain copy of the rail through a low pass
    far below the sweep, so a rail lowered in DC takes the controls with it
    while the rail's AC ripple stays off them.
    """
    found = [line.split() for line in lines if line.split()[:1] and line.split()[0].lower() == rail.lower()]
    if len(found) != 1 or len(found[0]) < 3:
        raise ModelError(f"the frame has no single source {rail}")
    plus, minus = found[0][1], found[0][2]
    changed = []
    for line in lines:
        words = line.split()
        if (words and words[0][0].lower() == "v" and words[0].lower() != rail.lower()
                and [word.lower() for word in words[3:] if word.lower() != "dc"] == ["{vdd}"]):
            line = f"E{words[0][1:]}_rail {words[1]} {words[2]} rail_dc {minus} 1"
        changed.append(line)
    return changed + [f"Rrail_dc {plus} rail_dc 1e9", f"Crail_dc rail_dc {minus} 1"]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def quantity(text):
    """Value of a SPICE number such as 500u or 1.2meg."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*", text)
    if not match:
        raise ModelError(f"{text!r} is not a number")
    suffix = match.group(2).lower()
    scale = next((value for key, value in sorted(SUFFIXES.items(), key=lambda item: -len(item[0]))
                  if suffix.startswith(key)), None if suffix else 1.0)
    if scale is None:
        raise ModelError(f"{text!r} has an unknown scale")
    return float(match.group(1)) * scale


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
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def _logistic(x):
    return 0.5 * (1 + np.tanh(0.5 * np.asarray(x, dtype=float)))


def _channel(vsg, vsd, law, thermal):
    """Array current at its pin voltages: forward less reverse inversion
    charge, squared, with the drain lowering the threshold, length
    modulation and mobility falling with the overdrive."""
    vsg = np.asarray(vsg, dtype=float)
    vsd = np.asarray(vsd, dtype=float)
    knee = 2 * law["slope"] * thermal
    forward = _softplus((vsg + law["dibl"] * vsd - law["v_th"]) / knee)
    reverse = _softplus((vsg + law["dibl"] * vsd - law["v_th"]) / knee - vsd / (2 * thermal * law["soft"]))
    mobility = 1 + law["theta"] * knee * forward
    modulation = 1 + law["clm"] * law["v_clm"] * np.log1p(np.sqrt(vsd**2 + 1e-6) / law["v_clm"])
    return law["i_spec"] * (forward**2 - reverse**2) * modulation / mobility


SWITCH_KNEE = 0.05


def switch_resistance(vin, law):
    """Disconnect switch from VIN to the array's source. Its gate sits at
    VSS, so its conductance rises with VIN above v_switch."""
    ratio = _softplus((law["vin_op"] - law["v_switch"]) / SWITCH_KNEE)
    return law["r_switch"] * ratio / _softplus((np.asarray(vin, dtype=float) - law["v_switch"]) / SWITCH_KNEE)


def switch_for(line, v_switch, vin_op):
    """Switch resistance at vin_op whose change per volt of VIN is line."""
    position = (vin_op - v_switch) / SWITCH_KNEE
    return -line * SWITCH_KNEE * float(_softplus(position) / _logistic(position))


def pass_current(vsg, vsd, vin, law, thermal):
    """Pass current of the model's law behind its switch, as
    va/ldo_model.va writes it: i = channel(Vsg - i r, Vsd - i r)."""
    vsg, vsd, vin = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vsg, vsd, vin)))
    resistance = switch_resistance(vin, law)
    bound = _channel(vsg, vsd, law, thermal)
    low, high = np.minimum(bound, 0.0), np.maximum(bound, 0.0)
    for _ in range(64):
        middle = (low + high) / 2
        above = _channel(vsg - middle * resistance, vsd - middle * resistance, law, thermal) > middle
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    return (low + high) / 2


def pass_small_signal(vsg, vsd, vin, law, thermal, step=1e-5):
    """(current, gm, gds) of the law, by central differences."""
    def at(gate, drain):
        return float(pass_current(vsg + gate, vsd + drain, vin, law, thermal))

    return at(0, 0), (at(step, 0) - at(-step, 0)) / (2 * step), (at(0, step) - at(0, -step)) / (2 * step)


def _bisect(function, low, high, steps=200):
    """Root of an increasing function between low and high."""
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def saturation_through(point, slope, clm, v_clm, theta, soft, thermal):
    """i_spec, v_th and dibl that put the law through the operating point's
    current, gm and gds for a slope factor, length modulation, mobility term
    and width of the onset of saturation; None where no such law exists."""
    current, gm, gds, vsg, vsd = (point[name] for name in ("current", "gm", "gds", "vsg", "vsd"))
    knee = 2 * slope * thermal
    base = {"slope": slope, "clm": clm, "v_clm": v_clm, "theta": theta, "soft": soft}

    # start from saturation with mobility held: drive from gm / I, dibl from
    # what length modulation leaves of gds
    ratio = gm * slope * thermal / current
    if not 0 < ratio < 1:
        return None
    drive = _bisect(lambda d: ratio - float(_logistic(d) / _softplus(d)), -60.0, 60.0)
    dibl = max(gds - clm * current / (1 + vsd / v_clm), 0.0) / gm
    law = {**base, "dibl": dibl, "v_th": vsg + dibl * vsd - knee * drive, "i_spec": 1.0}
    law["i_spec"] = current / float(_channel(vsg, vsd, law, thermal))

    # then Newton on log i_spec, v_th and dibl through all three
    target = np.array([math.log(current), gm / current, gds / current])

    def measure(x):
        trial = {**base, "i_spec": math.exp(x[0]), "v_th": x[1], "dibl": x[2]}
        step = 1e-6
        i = float(_channel(vsg, vsd, trial, thermal))
        g_m = float(_channel(vsg + step, vsd, trial, thermal) - _channel(vsg - step, vsd, trial, thermal)) / (2 * step)
        g_ds = float(_channel(vsg, vsd + step, trial, thermal) - _channel(vsg, vsd - step, trial, thermal)) / (2 * step)
        return np.array([math.log(max(i, 1e-30)), g_m / i, g_ds / i])

    x = np.array([math.log(law["i_spec"]), law["v_th"], law["dibl"]])
    for _ in range(30):
        error = measure(x) - target
        if np.max(np.abs(error / np.array([1.0, target[1], target[2]]))) < 1e-9:
            break
        jacobian = np.column_stack([(measure(x + h * e) - measure(x)) / h
                                    for h, e in zip((1e-6, 1e-6, 1e-6), np.eye(3))])
        try:
            x = x - np.linalg.solve(jacobian, error)
        except np.linalg.LinAlgError:
            return None
        if not np.all(np.isfinite(x)):
            return None
    if np.max(np.abs((measure(x) - target) / np.array([1.0, target[1], target[2]]))) > 1e-6 or x[2] < 0:
        return None
    return {"i_spec": math.exp(x[0]), "v_th": float(x[1]), "slope": slope, "dibl": float(x[2]), "clm": clm,
            "v_clm": v_clm, "theta": theta, "soft": soft}


def _least_squares(residuals, start, lower, upper, iterations=80):
    """Levenberg-Marquardt minimum of |residuals(x)|^2 from start, each step
    projected into the bounds."""
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    x = np.clip(np.array(start, dtype=float), lower, upper)
    r = residuals(x)
    cost, damping = float(r @ r), 1e-3
    for _ in range(iterations):
        steps = 1e-6 * np.maximum(np.abs(x), 1e-3)
        # one-sided differences pointing into the bounds
        steps = np.where(x + steps > upper, -steps, steps)
        jacobian = np.column_stack([(residuals(x + h * e) - r) / h for h, e in zip(steps, np.eye(x.size))])
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ r
        while damping < 1e10:
            matrix = normal + damping * np.diag(np.maximum(np.diag(normal), 1e-12))
            trial = np.clip(x - np.linalg.solve(matrix, gradient), lower, upper)
            trial_r = residuals(trial)
            trial_cost = float(trial_r @ trial_r)
            if trial_cost < cost:
                break
            damping *= 4
        else:
            break
        converged = cost - trial_cost < 1e-10 * cost
        x, r, cost, damping = trial, trial_r, trial_cost, max(damping / 3, 1e-9)
        if converged:
            break
    return x, r


def _measured(sweep):
    """(vsg, vsd, vin, current) arrays of a sweep, checked."""
    names = ("vin", "gate", "vout", "current")
    if missing := [name for name in names if name not in sweep]:
        raise ModelError(f"a pass sweep lacks {', '.join(missing)}")
    vin, gate, vout, current = (np.asarray(sweep[name], dtype=float) for name in names)
    if vin.size < 3 or not (vin.shape == gate.shape == vout.shape == current.shape):
        raise ModelError("a pass sweep needs three or more points of equal length")
    if not np.all(np.isfinite(np.concatenate([vin, gate, vout, current]))) or np.any(current <= 0):
        raise ModelError("a pass sweep has a current that is not positive, or a value that is not finite")
    return vin - gate, vin - vout, vin, current


def intrinsic(point, resistance):
    """The array's own operating point behind a switch of that resistance."""
    total = point["gm"] + point["gds"]
    divider = 1 - total * resistance
    if divider <= 0:
        return None
    drop = point["current"] * resistance
    return {"current": point["current"], "gm": point["gm"] / divider, "gds": point["gds"] / divider,
            "vsg": point["vsg"] - drop, "vsd": point["vsd"] - drop}


def fit_pass_law(point, second, sweeps, switch_line, vin_op, temp):
    """The pass law behind its switch, through the operating point's
    current, gm and gds, that best follows the second load's gm and gds, the
    load sweep and the two line sweeps. Returns (law, {part: misfit})."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    for name, values in (("operating point", point), ("second load", second)):
        if min(values[key] for key in ("current", "gm", "gds", "vsd")) <= 0:
            raise ModelError(f"the pass {name} needs positive current, gm, gds and Vsd")
    if switch_line >= 0:
        raise ModelError("the switch's resistance does not fall as VIN rises")
    load = _measured(sweeps["load"])
    dropout = [_measured(sweeps[name]) for name in ("line", "floor")]
    dropout = [np.concatenate([part[k] for part in dropout]) for k in range(4)]

    def law_of(x):
        slope, clm, log_v_clm, theta, v_switch, soft = x
        r_switch = switch_for(switch_line, v_switch, vin_op)
        inner = intrinsic(point, r_switch)
        if inner is None or inner["vsd"] <= 0:
            return None
        law = saturation_through(inner, slope, clm, math.exp(log_v_clm), theta, soft, thermal)
        return None if law is None else {**law, "r_switch": r_switch, "v_switch": v_switch, "vin_op": vin_op}

    def misfits(law):
        on_load = np.log(pass_current(*load[:3], law, thermal) / load[3])
        _, gm, gds = pass_small_signal(second["vsg"], second["vsd"], second["vin"], law, thermal)
        at_second = np.log([max(gm, 1e-15) / second["gm"], max(gds, 1e-15) / second["gds"]])
        in_dropout = np.log(np.maximum(pass_current(*dropout[:3], law, thermal), 1e-15) / dropout[3])
        return on_load, at_second, in_dropout

    def residuals(x):
        law = law_of(x)
        if law is None:
            return np.full(load[0].size + 2 + dropout[0].size, 10.0)
        on_load, at_second, in_dropout = misfits(law)
        return np.concatenate([on_load, 3 * at_second, in_dropout])

    # a coarse grid, then everything together
    lower = (1.0, 0.0, math.log(0.01), 0.0, 0.0, 0.5)
    upper = (3.0, 20.0, math.log(100.0), 20.0, vin_op - 0.1, 4.0)
    grid = [(s, c, math.log(v_clm), 0.0, v, 1.0) for s in np.linspace(1.0, 3.0, 6) for c in (0.0, 0.3, 1.0)
            for v_clm in (0.1, 10.0) for v in np.linspace(0.2, vin_op - 0.2, 4)]
    costs = [float(np.sum(residuals(np.array(x)) ** 2)) for x in grid]
    if min(costs) >= 100 * (load[0].size + 2 + dropout[0].size):
        raise ModelError("no pass law meets the operating point's gm and gds")
    x, _ = _least_squares(residuals, grid[int(np.argmin(costs))], lower, upper)
    law = law_of(x)
    if law is None:
        raise ModelError("the pass law left its range while fitting")
    on_load, at_second, in_dropout = misfits(law)
    return law, {"load": float(np.sqrt(np.mean(on_load**2))), "second": float(np.max(np.abs(at_second))),
                 "dropout": float(np.sqrt(np.mean(in_dropout**2)))}


def fit_switch(freq, feed, feed_second, scale, scale_second, gds, band):
    """(ohm per volt of VIN, rms misfit over gds) of the switch term that
    makes the VIN-only current at the two loads differ by line times the
    difference of (gm + gds) I, the rest being common to both loads."""
    _, difference = _band(freq, np.asarray(feed) - np.asarray(feed_second), band)
    spread = scale - scale_second
    if not (math.isfinite(spread) and abs(spread) > 0 and gds > 0):
        raise ModelError("the two loads need different (gm + gds) I, and gds must be positive")
    line = float(np.mean(difference.real) / spread)
    misfit = float(np.sqrt(np.mean(np.abs(difference - line * spread) ** 2)) / gds)
    return line, misfit


#------------------------------------------------------------------------------
# floors of the OTA output and the pass gate
#------------------------------------------------------------------------------
HOLD_CONDUCTANCE = 1e-2
HOLD_KNEE = 2e-3


# Points where the output has fallen below this share of its set value, or
# where the OTA's input is further from balance than its linear range, are
# outside what the model stands for and are left out of the fits.
HELD_SHARE = 0.5
LINEAR_INPUT = 0.1

# OTA output points this far above its floor are taken as clear of it.
CEILING_CLEARANCE = 0.2


def held_up(sweep, vout_op):
    """The points of a rail sweep at which the output still stands."""
    if "vout" not in sweep:
        raise ModelError("a rail sweep lacks vout")
    kept = np.asarray(sweep["vout"], dtype=float) >= HELD_SHARE * vout_op
    return {key: np.asarray(value)[kept] for key, value in sweep.items()}


def amplifier_drive(parameters, sweep):
    """Current that the OTA output's floor must carry at each point of a DC
    sweep: what the model's small-signal branches on that node leave over."""
    p = parameters
    vin, amp, gate, vout, fb, ref = (np.asarray(sweep[name], dtype=float)
                                     for name in ("vin", "amp", "gate", "vout", "fb", "ref"))
    error = fb - ref - p["offset"]
    change = vin - p["vin_op"]
    drive = (-p["gm_ota"] * error
             + ((amp - vin) - (p["amp_op"] - p["vin_op"])) * (1 / p["ro_ota"] + p["g_amp"])
             + (p["g_track"] + p["track_b0"] / p["track_a0"]) * change
             + p["g_limit"] * ((gate - vin) - (p["gate_op"] - p["vin_op"]))
             + p["g_limit_drain"] * ((vout - vin) - (p["vout_op"] - p["vin_op"])))
    if p.get("ceiling_g", 0.0) > 0:
        drive = drive + ceiling_current((amp - vin) - p["amp_ceiling"], p["ceiling_g"], p["ceiling_v"],
                                        (p["amp_op"] - p["vin_op"]) - p["amp_ceiling"])
    return drive


def ceiling_current(level, conductance, knee, level_op):
    """Current out of the OTA output into VIN as the output nears its
    ceiling, level being the output less VIN less the ceiling: a soft knee
    less its tangent at the operating point."""
    level = np.asarray(level, dtype=float)

    def total(w):
        return conductance * knee * _softplus(np.asarray(w, dtype=float) / knee)

    return total(level) - total(level_op) - conductance * _logistic(level_op / knee) * (level - level_op)


def fit_ceiling(level, drive, level_op, conductance_op):
    """(ceiling, conductance, knee) of the soft ceiling that carries what
    the small-signal branches leave over at the points of a DC sweep where
    the OTA output is off its floor, level being the output less VIN.

    The ceiling lies at or below the operating point, whose conductance
    then holds part of it, and its tangent there stays below the output's
    own conductance; with nothing to carry, its conductance is zero.
    """
    level, drive = np.asarray(level, dtype=float), np.asarray(drive, dtype=float)
    if level.shape != drive.shape or not np.all(np.isfinite(np.concatenate([level, drive]))):
        raise ModelError("the ceiling's points are not finite or differ in length")
    if level.size < 3:
        return level_op + 0.1, 0.0, 0.05

    def solve(ceiling, knee):
        unit = ceiling_current(level - ceiling, 1.0, knee, level_op - ceiling)
        scale = float(unit @ unit)
        limit = 0.999 * conductance_op / float(_logistic((level_op - ceiling) / knee))
        conductance = min(max(-float(unit @ drive) / scale, 0.0), limit) if scale > 0 else 0.0
        return conductance, float(np.sum((conductance * unit + drive) ** 2))

    best = min(((ceiling, knee) for ceiling in np.linspace(level_op - 0.3, level_op, 31)
                for knee in np.geomspace(5e-3, 0.2, 16)), key=lambda x: solve(*x)[1])
    conductance, _ = solve(*best)
    return float(best[0]), conductance, float(best[1])


def fit_floor(vin, level, vin_op):
    """(level at vin_op, change per volt of VIN) of a floor, by least squares."""
    vin = np.asarray(vin, dtype=float)
    level = np.asarray(level, dtype=float)
    if vin.size < 2 or vin.shape != level.shape or not np.all(np.isfinite(np.concatenate([vin, level]))):
        raise ModelError("a floor needs two or more finite points")
    if np.ptp(vin) <= 0:
        raise ModelError("a floor's points share one VIN")
    line, at_op = np.polyfit(vin - vin_op, level, 1)
    return float(at_op), float(line)


def floor_current(distance, conductance, knee, distance_op):
    """Current pushed into a node held at a floor, distance being the floor
    less the node's voltage: a soft knee and a hard hold, less their tangent
    at the operating point, which the small-signal fit already holds."""

    def total(w):
        w = np.asarray(w, dtype=float)
        return (conductance * knee * _softplus(w / knee) + HOLD_CONDUCTANCE * HOLD_KNEE * _softplus(w / HOLD_KNEE))

    slope = conductance * _logistic(distance_op / knee) + HOLD_CONDUCTANCE * _logistic(distance_op / HOLD_KNEE)
    return total(distance) - total(distance_op) - slope * (np.asarray(distance, dtype=float) - distance_op)


def fit_knee(distance, drive, distance_op):
    """(conductance, knee) of the soft knee that carries drive at distance,
    over the points that reach beyond the small-signal fit, and the rms
    misfit of their logarithm."""
    distance = np.asarray(distance, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if distance.shape != drive.shape or not np.all(np.isfinite(np.concatenate([distance, drive]))):
        raise ModelError("the knee's points are not finite or differ in length")
    used = drive > 0.03 * drive.max()
    if drive.max() <= 0 or np.count_nonzero(used) < 2:
        raise ModelError("the line sweep does not drive the OTA output into its knee")
    distance, drive = distance[used], drive[used]

    def solve(knee):
        # the conductance for a knee, by bisection on the log misfit's mean
        def mean_misfit(log_g):
            model = floor_current(distance, math.exp(log_g), knee, distance_op)
            return float(np.mean(np.log(np.maximum(model, 1e-30) / drive)))

        log_g = _bisect(mean_misfit, math.log(1e-12), math.log(1e2), 100)
        model = floor_current(distance, math.exp(log_g), knee, distance_op)
        return math.exp(log_g), float(np.sqrt(np.mean(np.log(np.maximum(model, 1e-30) / drive) ** 2)))

    knee = _scan(lambda k: solve(k)[1], 2e-3, 0.3, 40)
    conductance, misfit = solve(knee)
    return conductance, knee, misfit


#------------------------------------------------------------------------------
# ripple injection
#------------------------------------------------------------------------------
def eliminate(y, fb, port, rows, columns):
    """Admittances and FB responses with a forced port left free again, its
    node loaded by nothing but the pins measured on it."""
    diagonal = np.asarray(y[port, port], dtype=complex)
    if np.any(diagonal == 0) or not np.all(np.isfinite(diagonal)):
        raise ModelError(f"the {port} port has no admittance of its own")
    freed = {(row, column): y[row, column] - y[row, port] * y[port, column] / diagonal
             for row in rows for column in columns}
    return freed, {column: fb[column] - fb[port] * y[port, column] / diagonal for column in columns}


def fit_lag(freq, h, band):
    """(gain, pole in Hz, rms relative misfit) of h = gain / (1 + j f / pole)."""
    freq, h = _band(freq, h, band)

    def solve(pole):
        shape = 1 / (1 + 1j * freq / pole)
        gain = _linear(shape[:, None], h)[0]
        return gain, _relative_error(gain * shape, h)

    pole = _scan(lambda x: solve(x)[1], freq[0] / 10, freq[-1] * 100)
    gain, misfit = solve(pole)
    return float(gain), float(pole), misfit


def fit_injection(freq, y, band):
    """(gm, corner, misfit) of the injection fingers: the current that GATE
    takes per volt on their diode's node IBF, times IBF's own following of
    VIN with that node free."""
    if missing := [key for key in (("gate_buf", "ibf_buf"), ("gate", "ibf_buf"), ("ibf_buf", "vin"),
                                   ("ibf_buf", "ibf_buf")) if key not in y]:
        raise ModelError(f"injection admittances missing: {missing}")
    follow = -y["ibf_buf", "vin"] / y["ibf_buf", "ibf_buf"]
    gm, corner, misfit = fit_lag(freq, (y["gate_buf", "ibf_buf"] + y["gate", "ibf_buf"]) * follow, band)
    if gm <= 0:
        raise ModelError("the injection fingers do not push current into GATE as VIN rises")
    return gm, corner, misfit


#------------------------------------------------------------------------------
# minimum load
#------------------------------------------------------------------------------
REPLICA_ORDER = 3

# The load's poles are read at the fit's own load where it gives back at
# least this share of what it does with no load current.
LOAD_ON = 0.01


def load_drive(vin, current, law):
    """Input current of the minimum load's mirror: leakage and floor, less
    the gated share of the pass current."""
    vin, current = np.asarray(vin, dtype=float), np.asarray(current, dtype=float)
    return law["load_base"] + law["load_line"] * (vin - law["vin_op"]) - law["load_gate"] * current


def minimum_load(drive, law):
    """Current that the mirror draws from VOUT for an input current."""
    return law["load_ratio"] * law["load_knee"] * _softplus(np.asarray(drive, dtype=float) / law["load_knee"])


def load_at_output(output, vin, law):
    """The minimum load at a pass block output current (array current less
    the load), which the array current itself gates."""
    output, vin = np.broadcast_arrays(np.asarray(output, dtype=float), np.asarray(vin, dtype=float))
    low, high = np.zeros_like(output), minimum_load(load_drive(vin, output, law), law)
    for _ in range(100):
        middle = (low + high) / 2
        above = middle > minimum_load(load_drive(vin, output + middle, law), law)
        low, high = np.where(above, low, middle), np.where(above, middle, high)
    return (low + high) / 2


def gated_gain(y):
    """Low-frequency share of the array's change that the minimum load gives
    back: the ground pin's change over the array's own, GATE moved."""
    return float(np.real(y["sink", "gate"][0] / (y["vout_pass", "gate"][0] - y["sink", "gate"][0])))


def load_share(y, column):
    """The minimum load's part of a column, X = mirror (B - gated A), out
    of the output pin's X - A and the ground pin's X + B, with the mirror
    and the gated share measured at the same point."""
    mirror = y["vout_pass", "ibb_pass"] / (y["sink", "ibb_pass"] - y["vout_pass", "ibb_pass"])
    gated = y["sink", "gate"] / (y["vout_pass", "gate"] - y["sink", "gate"])
    return (mirror * y["sink", column] + gated * y["vout_pass", column]) / (1 + mirror + gated)


def replica_response(freq, law):
    """The replica current as the load's gate sees it, per ampere of array current."""
    return rational_response(freq, [law[f"replica_a{k}"] for k in range(REPLICA_ORDER)],
                             [law[f"replica_b{k}"] for k in range(REPLICA_ORDER)],
                             law["replica_direct"], law["replica_slope"], 1e6)


def fit_load_dynamics(freq, y, ratio=None):
    """(dynamics, {part: misfit}) of the minimum load from its columns where
    it is on: its ratio and input pole, the replica's transfer, and the
    input's own change with VIN (load_line, c_load). A ratio given, taken
    where the mirror is fully on, replaces the column's own.

    Moving the floor's gate (IBB) changes the mirror input alone: the output
    pin carries the mirror's copy and the ground pin the copy and the input.
    Moving GATE changes the array current, whose gated share reaches the
    input through the replica. With both known, VIN's column leaves the
    input's own change.
    """
    if missing := [key for key in ((row, column) for row in ("vout_pass", "sink")
                                   for column in ("vin", "gate", "ibb_pass")) if key not in y]:
        raise ModelError(f"minimum load admittances missing: {missing}")
    freq = np.asarray(freq, dtype=float)
    copy, both = y["vout_pass", "ibb_pass"], y["sink", "ibb_pass"]
    mirror = copy / (both - copy)
    share, f_load, input_misfit = fit_lag(freq, mirror, (freq[0], 1e7))
    ratio = share if ratio is None else ratio
    gain = gated_gain(y)
    if share <= 0 or gain <= 0:
        raise ModelError("the minimum load does not follow its input or the array current")

    # The replica's transfer, scaled to 1 at DC, from all that the output
    # pin gives back beside the array's low-frequency gm. Near the mirror's
    # turn-off its input node also moves the leakage, which lags with it.
    gm, _ = fit_conductance(freq, y["vout_pass", "gate"] - y["sink", "gate"], LOW)
    input_lag = 1 / (1 + 1j * freq / f_load)
    denominator, numerator, direct, slope, replica_misfit = fit_rational(
        freq, (y["vout_pass", "gate"] / gm - 1) / (gain * input_lag), (freq[0], 1e8), REPLICA_ORDER)
    scale = float(np.real(rational_response(freq[:1], denominator, numerator, direct, slope, 1e6))[0])
    dynamics = {"load_ratio": ratio, "f_load": f_load, "gain": gain,
                **{f"replica_a{k}": float(value) for k, value in enumerate(denominator)},
                **{f"replica_b{k}": float(value) / scale for k, value in enumerate(numerator)},
                "replica_direct": direct / scale, "replica_slope": slope / scale}

    line, c_load = fit_conductance(freq, y["sink", "vin"] - load_share(y, "vin"), LOOP)
    dynamics.update(load_line=line, c_load=c_load)
    return dynamics, {"input": input_misfit, "replica": replica_misfit}


def fit_load_law(sweeps, ratio, line, vin_op, gains=()):
    """(load_base, load_gate, load_knee, off-state input, rms misfit) of the
    minimum load along the regulated load sweeps, held to the gated gains
    measured at some points, given as (output current, VIN, gain, weight).

    The ground pin carries the load and the mirror input. That input grows
    from load_base to the off-state value as the mirror turns off, because
    its node then falls and the off fingers see more drain voltage.
    """
    parts = [sweeps[name] for name in ("minimum", "load")]
    output, ground, vin = (np.concatenate([np.asarray(part[key], dtype=float) for part in parts])
                           for key in ("pass", "sink", "vin"))
    if output.size < 4 or not np.all(np.isfinite(np.concatenate([output, ground, vin]))) or np.any(ground <= 0):
        raise ModelError("the load sweeps need four or more finite points with a positive ground current")
    scale = np.maximum(ground, 0.02 * ground.max())
    held = [np.asarray(column, dtype=float) for column in zip(*gains)] if gains else [np.zeros(0)] * 4
    gain_scale = max(float(np.max(held[2])), 1e-3) if gains else 1.0

    def law_of(x):
        base, _, gate, knee = np.exp(x)
        return {"load_base": base, "load_line": line, "load_gate": gate, "load_ratio": ratio,
                "load_knee": knee * base, "vin_op": vin_op}

    def residuals(x):
        law = law_of(x)
        load = load_at_output(output, vin, law)
        drive = load_drive(vin, output + load, law)
        off = np.exp(x[1]) + line * (vin - vin_op)
        on = law["load_base"] + line * (vin - vin_op)
        predicted = load + off + (on - off) * _logistic(drive / law["load_knee"])
        at = load_drive(held[1], held[0] + load_at_output(held[0], held[1], law), law)
        gain = ratio * law["load_gate"] * _logistic(at / law["load_knee"])
        return np.concatenate([(predicted - ground) / scale, held[3] * (gain - held[2]) / gain_scale])

    # a coarse grid, then everything together. The knee is taken relative
    # to the base and kept above a thousandth of it, where the sweeps no
    # longer resolve it.
    off = float(ground[np.argmax(output)])
    grid = [np.log([base * off, off, gate, knee]) for base in (0.3, 0.6, 1.0, 2.0)
            for gate in (1 / 128, 1 / 64, 1 / 32) for knee in (1e-3, 1e-2, 0.1)]
    start = min(grid, key=lambda x: float(np.sum(residuals(x) ** 2)))
    lower = np.log([1e-3 * off, 0.1 * off, 1e-4, 1e-3])
    upper = np.log([1e3 * off, 10 * off, 1.0, 10.0])
    x, misfit = _least_squares(residuals, start, lower, upper)
    law = law_of(x)
    return (law["load_base"], law["load_gate"], law["load_knee"], float(np.exp(x[1])),
            float(np.sqrt(np.mean(misfit[:output.size] ** 2))))


def load_from_ground(ground, vin, law, off):
    """The minimum load out of a ground pin current in a rail sweep, where
    the replica no longer follows the array near dropout: what the pin
    carries above the off-state input, blended to the on-state input as the
    load rises."""
    ground, vin = np.asarray(ground, dtype=float), np.asarray(vin, dtype=float)
    on = law["load_base"] + law["load_line"] * (vin - law["vin_op"])
    off = off + law["load_line"] * (vin - law["vin_op"])
    above = np.maximum(ground - off, 0.0)
    step = np.maximum(off - on, 0.0)
    blend = np.where(step > 0, step * -np.expm1(-above / np.where(step > 0, step, 1.0)), 0.0)
    return np.where(step > 0, above + blend, np.maximum(ground - on, 0.0))


#------------------------------------------------------------------------------
# the model's parameters from the blocks
#------------------------------------------------------------------------------
PORTS = ("vin", "vsense", "vout", "vout_pass", "out_ota", "out", "gate_buf", "gate", "ibf_buf")
SECOND_PORTS = ("vin", "vout", "vout_pass", "gate", "ibb_pass")
IDLE_PORTS = ("vin", "gate", "ibb_pass")
LOAD_PORTS = ("ibb_pass",)
FEED_ORDER = 4

# fit bands, Hz
LOW = (1e3, 1e5)
LOOP = (1e3, 3e6)
WIDE = (1e3, 3e7)


def fit_model(freq, y, fb, op, second, idle, sweeps, temp):
    """(parameters of ldo_model, figures) from the blocks' admittances.

    y[(row, column)] is the current into the row's port per volt on the
    column's port, the other ports held; y[("sink", column)] is the current
    out of the pass block's ground pin. fb[column] is FB per volt on the
    column. op holds the operating point. second and idle hold the
    admittances (y) and operating point (op) at a second load and with no
    load current. sweeps holds the pass block's output and ground currents
    ("pass", "sink") along the load ("load", "minimum") and with the rail
    swept down, the reference held ("line") and out of reach ("floor").
    """
    if missing := [(row, column) for row in (*PORTS, "sink") for column in PORTS if (row, column) not in y]:
        raise ModelError(f"admittances missing: {missing[:3]}")
    other = second.get("y", {})
    if missing := [(row, column) for row in ("vout_pass", "sink") for column in SECOND_PORTS
                   if (row, column) not in other]:
        raise ModelError(f"second-load admittances missing: {missing[:3]}")
    if missing := [name for name in ("load", "minimum", "line", "floor") if name not in sweeps]:
        raise ModelError(f"sweeps missing: {', '.join(missing)}")
    if missing := [column for column in PORTS if column not in fb]:
        raise ModelError(f"FB responses missing: {missing[:3]}")

    # ripple injection, and then its diode's node freed for everything else
    gm_inject, f_inject, inject_error = fit_injection(freq, y, LOOP)
    ports = tuple(port for port in PORTS if port != "ibf_buf")
    raw = y
    y, fb = eliminate(y, fb, "ibf_buf", (*ports, "sink"), ports)

    def row_sum(row):
        return sum(y[row, column] for column in ports)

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
    # and well, the injection fingers, and the bias path, which VIN drives
    # alone.
    tied = -sum(gate_row(column) for column in ports) - gm_inject * high_pass(freq, f_inject)
    g_sum, c_sum, sections = fit_source(freq, tied, WIDE)
    g_follower, c_gate_gnd = -g_sum, -c_sum

    # The rest of the diagonal is tied to VIN: the source's conductance, the
    # pass Cgs, and the source's Cgd multiplied by its mirror up to the bias
    # node's pole.
    rest = gate_row("gate_buf") + gate_row("gate") - gm_follower - g_follower - s * (c_follower + c_gate_gnd + c_gd)
    g_source, c_gate_vin, c_miller, f_miller = fit_miller(freq, rest, WIDE)
    parameters.update(gm_follower=gm_follower, g_follower=g_follower, c_follower=c_follower, g_source=g_source,
                      c_gate_vin=c_gate_vin, c_miller=c_miller, f_miller=f_miller, c_gate_gnd=c_gate_gnd, c_gd=c_gd,
                      gm_bias_low=sections[0][0], f_bias_low=sections[0][1],
                      gm_bias_high=sections[1][0], f_bias_high=sections[1][1],
                      gm_inject=gm_inject, f_inject=f_inject)

    # Minimum load: its ratio and its input's change with VIN with no load
    # current, where it is fully on; its input pole and replica transfer at
    # the fit's load if it is on there, since they slow down near its
    # turn-off; and its law along the load, held to the gated gains at the
    # three points, hardest at the load itself.
    gains = gated_gain(raw), gated_gain(second["y"]), gated_gain(idle["y"])
    dynamics, load_errors = fit_load_dynamics(freq, idle["y"])
    if gains[0] >= LOAD_ON * gains[2]:
        at_load, load_errors = fit_load_dynamics(freq, raw, dynamics["load_ratio"])
        dynamics.update({key: value for key, value in at_load.items() if key == "f_load" or key.startswith("replica_")})
    ratio, f_load, load_line = dynamics["load_ratio"], dynamics["f_load"], dynamics["load_line"]
    held = [(point["i_pass"], point["vin"], max(gain, 0.0), weight)
            for point, gain, weight in zip((op, second["op"], idle["op"]), gains, (30.0, 3.0, 3.0))]
    load_base, load_gate, load_knee, off_base, load_error = fit_load_law(sweeps, ratio, load_line, op["vin"], held)
    load = {"load_base": load_base, "load_line": load_line, "c_load": dynamics["c_load"], "load_gate": load_gate,
            "load_ratio": ratio, "load_knee": load_knee, "f_load": f_load,
            **{key: value for key, value in dynamics.items() if key.startswith("replica_")}, "vin_op": op["vin"]}
    input_lag = 1 / (1 + 1j * freq / f_load)
    gated_lag = input_lag * replica_response(freq, load)

    def array_current(point):
        return point["pass"] + float(load_at_output(point["pass"], point["vin"], load))

    def gain_at(current, vin):
        drive = float(load_drive(vin, current, load))
        return ratio * load_gate * float(_logistic(drive / load_knee))

    # The array's current is the output's and the load's; in the rail sweeps
    # the load is read off the ground pin.
    along = sweeps["load"]
    currents = {"load": {**along, "current": along["pass"] + load_at_output(along["pass"], along["vin"], load)}}
    for name in ("line", "floor"):
        sweep = held_up(sweeps[name], op["vout"])
        currents[name] = {**sweep, "current": sweep["pass"] + load_from_ground(sweep["sink"], sweep["vin"], load,
                                                                                 off_base)}
    sweeps = currents

    # The array's own admittances are the output pin's less the ground
    # pin's, since the load that it gates leaves by both; for VIN, the
    # load's input also moves, so the load's share is taken off alone.
    def own(admittances, column):
        return admittances["vout_pass", column] - admittances["sink", column]

    i_array = array_current({"pass": op["i_pass"], "vin": op["vin"]})
    gm_pass, _ = fit_conductance(freq, own(y, "gate"), LOW)
    gds_pass, _ = fit_conductance(freq, own(y, "vout_pass") + own(y, "vout"), LOW)
    gain_op = gain_at(i_array, op["vin"])

    # Beside the array, the output's diagonal holds the load's gated share of
    # gds and the load's own Cgd, which its mirror multiplies up to a pole.
    diagonal = y["vout_pass", "vout_pass"] + y["vout_pass", "vout"] - gain_op * gated_lag * gds_pass
    _, c_output, c_sink, f_sink = fit_miller(freq, diagonal, WIDE)
    feed = y["vout_pass", "vin"] - load_share(raw, "vin") + gm_pass + gds_pass
    other = second["y"]
    i_second = array_current({"pass": second["op"]["i_pass"], "vin": second["op"]["vin"]})
    gm_second, _ = fit_conductance(freq, own(other, "gate"), LOW)
    gds_second, _ = fit_conductance(freq, own(other, "vout_pass") + own(other, "vout"), LOW)
    feed_second = other["vout_pass", "vin"] - load_share(other, "vin") + gm_second + gds_second

    # The disconnect switch's resistance falls as VIN rises, which moves the
    # array's source by a share of its current: the part of the VIN-only
    # current that scales with (gm + gds) I between the loads.
    switch_line, switch_error = fit_switch(freq, feed, feed_second, (gm_pass + gds_pass) * i_array,
                                           (gm_second + gds_second) * i_second, gds_pass, LOW)

    # What the law, its switch and the minimum load leave of the output's
    # VIN-only current
    law_vin = (gm_pass + gds_pass) * (1 - switch_line * i_array)
    line_vin = load_line + 1j * 2 * np.pi * freq * dynamics["c_load"]
    load_vin = gain_op / load_gate * input_lag * line_vin - gain_op * gated_lag * law_vin
    rest = y["vout_pass", "vin"] + law_vin - load_vin
    # The rest is small beside the array's own conductance, so its misfit
    # is weighed against gds, and the fit weighs every frequency alike
    # (floor 1): weighed against |rest|, the decades where the rest is a
    # percent of gds ruled the fit and left 5 % of gds at 100 MHz.
    feed_denominator, feed_numerator, g_feed, feed_slope, _ = fit_rational(freq, rest, (freq[0], 1e8), FEED_ORDER,
                                                                           floor=1.0)
    inside = freq <= 1e8
    feed_model = rational_response(freq[inside], feed_denominator, feed_numerator, g_feed, feed_slope, 1e6)
    feed_error = float(np.max(np.abs(feed_model - rest[inside]))) / gds_pass

    point = {"current": i_array, "gm": gm_pass, "gds": gds_pass,
             "vsg": op["vin"] - op["gate"], "vsd": op["vin"] - op["vout"]}
    at_second = {"current": i_second, "gm": gm_second, "gds": gds_second, "vin": second["op"]["vin"],
                 "vsg": second["op"]["vin"] - second["op"]["gate"], "vsd": second["op"]["vin"] - second["op"]["vout"]}
    law, law_errors = fit_pass_law(point, at_second, sweeps, switch_line, op["vin"], temp)
    parameters.update({key: value for key, value in law.items() if key != "vin_op"})
    parameters.update(c_drain=c_output - c_gd, g_feed=g_feed, c_feed=feed_slope / (2 * np.pi * 1e6),
                      **{f"feed_a{k}": value for k, value in enumerate(feed_denominator)},
                      **{f"feed_b{k}": value for k, value in enumerate(feed_numerator)},
                      **{key: value for key, value in load.items() if key != "vin_op"}, c_sink=c_sink, f_sink=f_sink)

    # floors of the OTA output and the pass gate, with the reference out of
    # reach, and the OTA's knee above its floor from the line sweep
    floor, line = sweeps["floor"], sweeps["line"]
    for name, sweep in (("floor", floor), ("line", line)):
        if missing := [key for key in ("vin", "amp", "gate", "vout", "fb", "ref") if key not in sweep]:
            raise ModelError(f"the {name} sweep lacks {', '.join(missing)}")
    amp_floor, amp_floor_line = fit_floor(floor["vin"], floor["amp"], op["vin"])
    gate_floor, gate_floor_line = fit_floor(floor["vin"], floor["gate"], op["vin"])

    # With its input only a little off balance the OTA can swing below where
    # it rests with the reference out of reach, so each floor is lowered
    # until every point of the line sweep clears it by a few hold knees.
    change = np.asarray(line["vin"]) - op["vin"]
    below = np.max(amp_floor + amp_floor_line * change - np.asarray(line["amp"]))
    amp_floor -= max(0.0, float(below) + 3 * HOLD_KNEE)
    below = np.max(gate_floor + gate_floor_line * change - np.asarray(line["gate"]))
    gate_floor -= max(0.0, float(below) + 3 * HOLD_KNEE)
    linear = np.abs(np.asarray(line["fb"]) - np.asarray(line["ref"]) - parameters["offset"]) <= LINEAR_INPUT
    line = {key: np.asarray(value)[linear] for key, value in line.items()}
    distance = amp_floor + amp_floor_line * (np.asarray(line["vin"]) - op["vin"]) - np.asarray(line["amp"])

    # Well off its floor, what the branches leave over goes to the OTA's
    # ceiling: near VIN its top devices leave saturation and the output's
    # conductance rises, which the operating point's ro may already hold.
    off_floor = distance < -CEILING_CLEARANCE
    amp_ceiling, ceiling_g, ceiling_v = fit_ceiling(
        line["amp"][off_floor] - line["vin"][off_floor], amplifier_drive(parameters, {
            key: value[off_floor] for key, value in line.items()}), op["amp"] - op["vin"],
        1 / parameters["ro_ota"] + parameters["g_amp"])
    parameters.update(amp_ceiling=amp_ceiling, ceiling_g=ceiling_g, ceiling_v=ceiling_v)
    drive = amplifier_drive(parameters, line)
    knee_g, knee_v, knee_error = fit_knee(distance, drive, amp_floor - op["amp"])
    knee_at_op = knee_g * float(_logistic((amp_floor - op["amp"]) / knee_v))
    if knee_at_op >= 1 / parameters["ro_ota"] + parameters["g_amp"]:
        raise ModelError("the OTA's knee conducts more at the operating point than its output does")
    parameters.update(amp_floor=amp_floor, amp_floor_line=amp_floor_line, knee_g=knee_g, knee_v=knee_v,
                      gate_floor=gate_floor, gate_floor_line=gate_floor_line)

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
        "pass_gm_ro": gm_pass / gds_pass, "pass_gate_pf": (c_gs + c_gd) * 1e12,
        "pass_second_load_ua": i_second * 1e6, "pass_second_gm_ro": gm_second / gds_second,
        "pass_slope": law["slope"], "pass_clm_per_v": law["clm"], "pass_clm_v": law["v_clm"],
        "pass_theta_per_v": law["theta"], "pass_soft": law["soft"], "switch_ohm": law["r_switch"],
        "switch_v": law["v_switch"], "switch_ohm_per_v": switch_line,
        "inject_gm_us": gm_inject * 1e6, "inject_corner_khz": f_inject / 1e3, "inject_error_pct": 100 * inject_error,
        "load_base_ua": load_base * 1e6, "load_off_base_ua": off_base * 1e6, "load_line_us": load_line * 1e6,
        "load_gate_share": load_gate, "load_ratio": ratio, "load_knee_na": load_knee * 1e9,
        "load_ua": float(load_at_output(op["i_pass"], op["vin"], load)) * 1e6, "load_gated_gain": gain_op,
        "load_measured_gain": gains[0], "load_idle_gain": gains[2], "load_input_pole_mhz": f_load / 1e6,
        "load_c_ff": dynamics["c_load"] * 1e15,
        "load_law_error_pct": 100 * load_error, "load_input_error_pct": 100 * load_errors["input"],
        "load_replica_error_pct": 100 * load_errors["replica"],
        "amp_floor_v": amp_floor, "gate_floor_v": gate_floor, "ota_knee_mv": knee_v * 1e3,
        "ota_ceiling_v": parameters["amp_ceiling"], "ota_ceiling_us": parameters["ceiling_g"] * 1e6,
        "pass_law_error_pct": 100 * law_errors["load"], "pass_second_load_error_pct": 100 * law_errors["second"],
        "pass_dropout_error_pct": 100 * law_errors["dropout"], "switch_error_pct": 100 * switch_error,
        "pass_feed_fit_error_pct": 100 * feed_error, "ota_knee_error_pct": 100 * knee_error,
    }
    return parameters, figures


def psrr_db(vin, vout):
    """Supply rejection in dB from the input pin's and the output's AC voltages."""
    vin, vout = np.asarray(vin, dtype=complex), np.asarray(vout, dtype=complex)
    if vin.shape != vout.shape or not np.all(np.isfinite(vin)) or not np.all(np.isfinite(vout)):
        raise ModelError("the input and output responses differ in length or are not finite")
    if np.any(vout == 0) or np.any(vin == 0):
        raise ModelError("a response is zero")
    return 20 * np.log10(np.abs(vin / vout))


def worst_deviation(freq, model_db, transistor_db, band):
    """(largest distance in dB between two curves on one grid inside band, its frequency)."""
    freq = np.asarray(freq, dtype=float)
    model_db, transistor_db = np.asarray(model_db, dtype=float), np.asarray(transistor_db, dtype=float)
    if not (freq.shape == model_db.shape == transistor_db.shape):
        raise ModelError("the curves and their frequencies differ in length")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2 or freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise ModelError(f"the sweep does not cover {band[0]:g} to {band[1]:g} Hz")
    distance = np.abs(model_db - transistor_db)[inside]
    if not np.all(np.isfinite(distance)):
        raise ModelError("a PSRR figure is not finite")
    worst = int(np.argmax(distance))
    return float(distance[worst]), float(freq[inside][worst])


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
