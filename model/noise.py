"""Random-jitter budget"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23

# The reference source's own jitter is the user's, so the budget carries none of it. The IP's
# reference path and injection mux are budgeted as the IP's own noise.
REFERENCE_SOURCE_JITTER_S = 0.0

# budget by block, ps rms, the architecture, section 7
BUDGET_PS = {"ring": 1.5, "refpath": 1.0, "vc": 1.0, "clkbuf": 0.5}
LIMIT_PS = 4.0
STRETCH_PS = 3.0

ALIASES = 2000


# Input checks

def _array(name, values, minimum=1, positive=False):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    if positive and np.any(array <= 0):
        raise MeasureError(f"{name} must be positive")
    return array


def _scalar(name, value, positive=True):
    if value is None or isinstance(value, bool):
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not np.isfinite(number) or (positive and number <= 0):
        raise MeasureError(f"{name} must be a positive finite number, not {value!r}")
    return number


def _frequencies(freq):
    freq = _array("freq", freq, 2, positive=True)
    if freq.ndim != 1 or np.any(np.diff(freq) <= 0):
        raise MeasureError("freq must rise strictly")
    return freq


# Kick response

def kick_shifts(edges, classes, kicks, period, settle):
    """Phase advance that each charge kick leaves, in seconds, from one run's edges.

    edges are the crossing times of a free-running oscillator and classes the crossing each one
    is (for example the rising zero crossing of one differential pair). Every class's edges follow
    t = a_c + n*T + b*c^2 minus the sum of the advances of the kicks before it, n counting the
    class's own edges and c the periods since the first edge of the record. Edges less than settle after a kick are left out while the amplitude
    recovers. A positive shift means the later edges come earlier.
    """
    edges = _array("edges", edges, 8)
    classes = np.asarray(classes)
    if classes.shape != edges.shape:
        raise MeasureError(f"{classes.size} classes for {edges.size} edges")
    kicks = _array("kicks", kicks, 1)
    if np.any(np.diff(kicks) <= 0):
        raise MeasureError("kicks must rise strictly")
    period = _scalar("period", period)
    settle = _scalar("settle", settle)
    if kicks[0] <= edges.min() or kicks[-1] >= edges.max():
        raise MeasureError("every kick must fall inside the record")

    # Keep settled edges only
    after = edges[:, None] - kicks[None, :]
    settled = ~np.any((after > 0) & (after < settle), axis=1)
    edges, classes = edges[settled], classes[settled]
    labels = sorted(set(classes.tolist()))
    rows, times = [], []
    start = edges.min()
    for index, label in enumerate(labels):
        chosen = np.flatnonzero(classes == label)
        chosen = chosen[np.argsort(edges[chosen])]
        if np.any(np.diff(edges[chosen]) < 0.5 * period):
            raise MeasureError(f"class {label} has two edges closer than half a period")
        count = np.rint((edges[chosen] - edges[chosen[0]]) / period)
        for position, number in zip(chosen, count):
            offsets = np.zeros(len(labels))
            offsets[index] = 1.0
            cycle = (edges[position] - start) / period
            steps = -(edges[position] > kicks).astype(float)
            rows.append(np.concatenate([offsets, [number, cycle * cycle], steps]))
            times.append(edges[position])
    matrix = np.array(rows)
    times = np.array(times)
    if matrix.shape[0] < matrix.shape[1] + 4:
        raise MeasureError(f"{matrix.shape[0]} settled edges for {matrix.shape[1]} unknowns")

    # Check that every kick has settled edges on both sides
    for number, kick in enumerate(kicks):
        upper = kicks[number + 1] if number + 1 < kicks.size else np.inf
        lower = kicks[number - 1] if number else -np.inf
        if not np.any((times > kick) & (times < upper)) or not np.any((times < kick) & (times > lower)):
            raise MeasureError(f"kick {number} at {kick:.4g} s has no settled edge on one side")

    # Solve in units of the period, for a well-scaled matrix
    solution, *_ = np.linalg.lstsq(matrix, (times - start) / period, rcond=None)
    residual = (times - start) / period - matrix @ solution
    shifts = solution[len(labels) + 2:] * period
    mean_period = solution[len(labels)] * period
    return {"shifts": shifts, "period": float(mean_period),
            "residual_s": float(np.sqrt(np.mean(residual ** 2)) * period)}


def isf(phases, shifts, charge, period):
    """Phase shift per unit charge h (rad/C) at each kick phase, with its rms and mean.

    phases are in cycles (0 to 1). The mean is the trapezoid average over the sorted, wrapped
    samples so that unevenly spread kicks still weigh their share of the cycle.
    """
    phases = _array("phases", phases, 3)
    shifts = _array("shifts", shifts, 3)
    if phases.shape != shifts.shape:
        raise MeasureError(f"{phases.size} phases for {shifts.size} shifts")
    charge = _scalar("charge", charge)
    period = _scalar("period", period)
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasureError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, shifts = phases[order], shifts[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two kicks share a phase")
    response = 2 * np.pi * shifts / period / charge
    return {"phases": phases, "h": response, "h_rms": float(np.sqrt(cycle_mean(phases, response ** 2))),
            "h_dc": float(cycle_mean(phases, response))}


def cycle_mean(phases, values):
    """Average over one cycle of a periodic function sampled at sorted phases in [0, 1)."""
    phases = _array("phases", phases, 1)
    values = _array("values", values, 1)
    if phases.shape != values.shape:
        raise MeasureError(f"{phases.size} phases for {values.size} values")
    points = np.concatenate([phases, [phases[0] + 1]])
    samples = np.concatenate([values, [values[0]]])
    return float(np.trapezoid(samples, points))


def periodic(phases, values, at):
    """A periodic function sampled at sorted phases, interpolated at other phases."""
    phases = _array("phases", phases, 2)
    values = _array("values", values, 2)
    at = np.asarray(at, dtype=float) % 1.0
    return np.interp(at, phases, values, period=1.0)


# Free-running phase noise

def ltv_phase_noise(freq, h_phases, h, noise_phases, white, flicker):
    """Single-sided phase noise S_phi(f) in rad^2/Hz of one noise source into one node.

    Hajimiri's linear time-variant model with the source taken as a stationary noise whose
    density follows the cycle: white (A^2/Hz at the oscillation frequency) and flicker (A^2/Hz at
    1 Hz, falling as 1/f) are given at each of the noise phases. The white part sees the rms of
    h times its own envelope, the flicker part the mean only.
    """
    freq = _frequencies(freq)
    noise_phases = _array("noise_phases", noise_phases, 1)
    white = _array("white", white, 1)
    flicker = _array("flicker", flicker, 1)
    if not noise_phases.shape == white.shape == flicker.shape:
        raise MeasureError("noise phases, white and flicker differ in length")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("noise densities must not be negative")
    response = periodic(h_phases, h, noise_phases)
    order = np.argsort(noise_phases)
    phases = noise_phases[order]
    white_gain = cycle_mean(phases, (response ** 2 * white)[order])
    flicker_gain = cycle_mean(phases, (response * np.sqrt(flicker))[order]) ** 2
    return (white_gain + flicker_gain / freq) / (2 * np.pi * freq) ** 2


def cycle_jitter(white_fm, f0):
    """Per-cycle jitter (s rms) of an oscillator with S_phi = white_fm/(2 pi f)^2."""
    white_fm = _scalar("white_fm", white_fm, positive=False)
    f0 = _scalar("f0", f0)
    if white_fm < 0:
        raise MeasureError("white_fm must not be negative")
    return float(np.sqrt(white_fm / (8 * np.pi ** 2 * f0 ** 3)))


def decision_jitter(sigma_c, sigma_ref, cycles):
    """Timing noise (s rms) of the ring's own edge after free-running cycles from an injection."""
    sigma_c = _scalar("sigma_c", sigma_c, positive=False)
    sigma_ref = _scalar("sigma_ref", sigma_ref, positive=False)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, not {cycles!r}")
    if sigma_c < 0 or sigma_ref < 0:
        raise MeasureError("jitter must not be negative")
    return float(np.sqrt(sigma_ref ** 2 + cycles * sigma_c ** 2))


# Injection and tracking loop

def reset_transfer(freq, free_running, f_ref, aliases=ALIASES):
    """Output phase noise of an oscillator whose phase is reset at every injection.

    free_running(f) is the single-sided S_phi of the free-running ring. Between injections the
    output carries the phase gathered since the last one, phi(t) - phi(kT), whose averaged
    spectrum is S(f)|1 - P(f)/T|^2 + sinc^2(fT) * sum over n != 0 of S(f - n/T), P the hold
    of one REF period.
    """
    freq = _frequencies(freq)
    f_ref = _scalar("f_ref", f_ref)
    period = 1.0 / f_ref
    hold = np.sinc(freq * period) * np.exp(-1j * np.pi * freq * period)
    direct = np.asarray(free_running(freq), dtype=float) * np.abs(1 - hold) ** 2
    orders = np.concatenate([np.arange(-aliases, 0), np.arange(1, aliases + 1)])
    shifted = np.abs(freq[:, None] - orders[None, :] * f_ref)
    folded = np.asarray(free_running(shifted.ravel()), dtype=float).reshape(shifted.shape).sum(axis=1)
    total = direct + np.sinc(freq * period) ** 2 * folded
    if not np.all(np.isfinite(total)):
        raise MeasureError("the free-running spectrum is not finite on the aliased grid")
    return total


def tracking_highpass(freq, gain, f_ref):
    """|(z - 1)/(z - 1 + g)|^2 of the sampled tracking loop, z = exp(j 2 pi f T_ref)."""
    freq = _frequencies(freq)
    gain = _scalar("gain", gain)
    f_ref = _scalar("f_ref", f_ref)
    if gain >= 2:
        raise MeasureError(f"a tracking gain of {gain:g} is unstable")
    z = np.exp(2j * np.pi * freq / f_ref)
    return np.abs((z - 1) / (z - 1 + gain)) ** 2


def held_jitter(freq, sigma, f_ref):
    """Single-sided S in s^2/Hz of a white per-edge jitter held for a REF period."""
    freq = _frequencies(freq)
    sigma = _scalar("sigma", sigma, positive=False)
    f_ref = _scalar("f_ref", f_ref)
    return 2 * sigma ** 2 / f_ref * np.sinc(freq / f_ref) ** 2


def edge_jitter(freq, sigma, f0):
    """Single-sided S in s^2/Hz of an independent jitter on every output edge."""
    freq = _frequencies(freq)
    sigma = _scalar("sigma", sigma, positive=False)
    f0 = _scalar("f0", f0)
    return np.full(freq.shape, 2 * sigma ** 2 / f0)


def vc_phase_noise(freq, current_noise, capacitance, kf, f0):
    """Free-running S_phi (rad^2/Hz) from a current noise integrated on the filter capacitance.

    current_noise is A^2/Hz at freq. The control voltage moves as i/(s C_t), the ring frequency
    as K_f*f0 times it, and the phase as 2 pi times the frequency's integral.
    """
    freq = _frequencies(freq)
    current_noise = _array("current_noise", current_noise, freq.size)
    if current_noise.shape != freq.shape or np.any(current_noise < 0):
        raise MeasureError("current_noise must be one non-negative value a frequency")
    capacitance = _scalar("capacitance", capacitance)
    kf = _scalar("kf", kf)
    f0 = _scalar("f0", f0)
    volts = current_noise / (2 * np.pi * freq * capacitance) ** 2
    return (kf * f0) ** 2 * volts / freq ** 2


def voltage_phase_noise(freq, voltage_noise, kf, f0):
    """Free-running S_phi (rad^2/Hz) from a voltage noise (V^2/Hz) on the control input."""
    freq = _frequencies(freq)
    voltage_noise = _array("voltage_noise", voltage_noise, freq.size)
    if voltage_noise.shape != freq.shape or np.any(voltage_noise < 0):
        raise MeasureError("voltage_noise must be one non-negative value a frequency")
    return (_scalar("kf", kf) * _scalar("f0", f0)) ** 2 * voltage_noise / freq ** 2


# Driven edges

def edge_terms(times, h, white, flicker):
    """Jitter that one device gives a driven edge: white variance (s^2) and flicker (s^2 at 1 Hz).

    h is the edge's shift per unit charge (s/C) injected at each time, white and flicker the
    device's current density (A^2/Hz, flicker at 1 Hz) at the same times. A white source of
    one-sided density S gives the edge S/2 * h^2 over the time it acts. A flicker source varies
    slowly against the edge, so its modulated density adds up in amplitude: the delay's density
    is (integral of h * sqrt(F))^2 / f.
    """
    times = _array("times", times, 2)
    h = _array("h", h, 2)
    white = _array("white", white, 2)
    flicker = _array("flicker", flicker, 2)
    if not times.shape == h.shape == white.shape == flicker.shape:
        raise MeasureError("times, h, white and flicker differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise strictly")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("noise densities must not be negative")
    variance = float(np.trapezoid(h ** 2 * white / 2, times))
    gain = float(np.trapezoid(h * np.sqrt(flicker), times))
    return variance, gain ** 2


def _sampled(name, freq, variance, flicker, f_ref):
    """Two-sided density of a per-edge timing noise sampled once a REF cycle (s^2 per cycle)."""
    variance = _scalar(f"{name} variance", variance, positive=False)
    flicker = _scalar(f"{name} flicker", flicker, positive=False)
    if variance < 0 or flicker < 0:
        raise MeasureError(f"{name}: variance and flicker must not be negative")
    return variance + f_ref * flicker / (2 * freq)


def reference_edges(freq, injected, refd, gain, f_ref, f0):
    """Output S_phi (rad^2/Hz) from the timing noise of the injected edge and of REFD.

    Each is a (white variance per edge in s^2, flicker in s^2 at 1 Hz) pair. The injected edge
    sets the output for the whole REF cycle. Both edges reach the phase detector (DIV carries the
    injected edge), and each REF cycle the tracking loop moves the ring's frequency by g times
    the error, so the frequency follows g/(z - 1 + g) of REFD minus the injected edge and leaves
    a ramp within the next cycle. The held step and the ramp of the injected edge add coherently:
    a slow offset of either edge moves the output by half of it.
    """
    freq = _frequencies(freq)
    gain = _scalar("gain", gain)
    if gain >= 2:
        raise MeasureError(f"a tracking gain of {gain:g} is unstable")
    f_ref, f0 = _scalar("f_ref", f_ref), _scalar("f0", f0)
    if injected is None or refd is None or len(injected) != 2 or len(refd) != 2:
        raise MeasureError("each edge needs a white variance and a flicker term")
    period = 1 / f_ref
    z = np.exp(2j * np.pi * freq * period)
    response = gain / (z - 1 + gain)
    s = 2j * np.pi * freq
    held = (1 - np.exp(-s * period)) / s
    ramp = (1 - np.exp(-s * period) * (1 + s * period)) / s ** 2 / period
    through_injected = np.abs(held - response * ramp) ** 2
    through_refd = np.abs(response * ramp) ** 2
    density = (through_injected * _sampled("injected", freq, *injected, f_ref)
               + through_refd * _sampled("refd", freq, *refd, f_ref))
    return 2 * (2 * np.pi * f0) ** 2 / period * density


# Integration

def integrate(freq, density, low, high):
    """Integral of a density between low and high, piecewise power law between samples."""
    freq = _frequencies(freq)
    density = _array("density", density, freq.size)
    if density.shape != freq.shape:
        raise MeasureError(f"{density.size} densities for {freq.size} frequencies")
    if np.any(density < 0):
        raise MeasureError("density must not be negative")
    low, high = _scalar("low", low), _scalar("high", high)
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-12):
        raise MeasureError(f"{low:g} to {high:g} Hz is not inside the grid "
                           f"({freq[0]:g} to {freq[-1]:g} Hz)")
    floor = np.maximum(density, 1e-300)
    inside = (freq > low) & (freq < high)
    points = np.concatenate([[low], freq[inside], [min(high, freq[-1])]])
    values = np.exp(np.interp(np.log(points), np.log(freq), np.log(floor)))
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if f2 <= f1:
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def rj_ps(freq, sources, f0, low, high):
    """Integrated jitter of each source and their rss, in ps.

    sources maps a name to the single-sided output phase noise in rad^2/Hz at f0.
    """
    f0 = _scalar("f0", f0)
    if not sources:
        raise MeasureError("no noise sources")
    figures = {}
    for name, density in sources.items():
        variance = integrate(freq, density, low, high)
        figures[name] = float(np.sqrt(variance) / (2 * np.pi * f0) * 1e12)
    figures["total"] = float(np.sqrt(sum(value ** 2 for value in figures.values())))
    return figures


def spot_dbc(density):
    """L(f) in dBc/Hz from a single-sided S_phi."""
    density = _array("density", density, 1)
    return 10 * np.log10(np.maximum(density, 1e-300) / 2)


# Plot

def plot(freq, sources, path, title):
    """Output phase noise by source as L(f), written as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = _frequencies(freq)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    total = np.zeros(freq.size)
    for name, density in sources.items():
        density = _array(name, density, freq.size)
        total += density
        axes.semilogx(freq, spot_dbc(density), linewidth=1, label=name)
    axes.semilogx(freq, spot_dbc(total), color="black", linewidth=1.5, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return Path(path)
