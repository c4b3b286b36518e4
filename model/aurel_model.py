"""AUREL model of output error, chopping ripple and output noise, from block simulations."""

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

CHOP_HZ = 100e3
BAND_LOW_HZ = 10.0
BAND_HIGH_HZ = 100e3
# output over feedback node, 1.2 V over 0.6 V
DIVIDER_GAIN = 2.0
# odd harmonics of the chopping square wave that the noise and ripple sums carry
HARMONICS = 99

NOISE_NOTE = ("noise is an estimate from .noise with the chopper held, because ngspice has no "
              "periodic noise analysis: the fitted 1/f part is moved to the chopping frequency")


class ModelError(ValueError):
    """An input that the model cannot use."""


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError("%s is empty or not finite" % name)
    return array


def check_window(time, start, stop):
    """Fail unless the waveform covers [start, stop]."""
    time = _finite("time", time)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ModelError("the waveform does not cover %g to %g s" % (start, stop))


def period_average(time, values, start, stop):
    """Time average over [start, stop] on a non-uniform grid."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ModelError("fewer than two points between %g and %g s" % (start, stop))
    return trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def phase_sign(p1, p2, vdd):
    """Demodulation sign: +1 in phase A (p1 high), -1 in phase B (p2 high), 0 in the dead time."""
    p1 = _finite("p1", p1)
    p2 = _finite("p2", p2)
    high_a = p1 > vdd / 2
    high_b = p2 > vdd / 2
    if np.any(high_a & high_b):
        raise ModelError("p1 and p2 are high together")
    return high_a.astype(float) - high_b.astype(float)


def phase_shares(time, p1, p2, vdd, start, stop):
    """Shares of time in phase A, phase B and the dead time between them."""
    time = _finite("time", time)
    sign = phase_sign(p1, p2, vdd)
    share_a = period_average(time, (sign > 0).astype(float), start, stop)
    share_b = period_average(time, (sign < 0).astype(float), start, stop)
    if share_a <= 0 or share_b <= 0:
        raise ModelError("the clocks did not chop in the window")
    return share_a, share_b, 1.0 - share_a - share_b


def chopper_answer(held_a, held_b, share_a, share_b):
    """What an ideal chopper makes of the errors held in each phase.

    Each phase counts for its time share. In the dead time CH2 and CH3 overlap and the input
    stage drops out, so only the unchopped share (the mean of the held errors) acts.
    """
    for name, value in (("held_a", held_a), ("held_b", held_b), ("share_a", share_a),
                        ("share_b", share_b)):
        _finite(name, value)
    dead = 1.0 - share_a - share_b
    if share_a <= 0 or share_b <= 0 or dead < 0:
        raise ModelError("phase shares %g and %g are not shares of one period" % (share_a, share_b))
    return share_a * held_a + share_b * held_b + dead * (held_a + held_b) / 2


def chopper_residual(chopped, held_a, held_b, share_a, share_b):
    """The amplifier's chopped offset less the ideal chopper's answer to its held offsets.

    This is what the switching itself adds: charge injection, clock feedthrough and the
    currents pumped into the sources, as the amplifier block gives them in its unity loop.
    With equal phase shares the answer is the mean of the held offsets.
    """
    _finite("chopped", chopped)
    return chopped - chopper_answer(held_a, held_b, share_a, share_b)


def chopped_error(held_a, held_b, share_a, share_b, residual):
    """Chopped output error from the held errors and the amplifier's chopping residual.

    held_a, held_b: output error held in each phase (V). share_a, share_b: time shares of the
    phases. residual: the amplifier's input-referred chopping residual (V), which reaches VOUT
    through the divider's gain.
    """
    _finite("residual", residual)
    share_a_term = share_a * held_a
    share_b_term = share_b * held_b
    terms = {
        "phase_a": share_a_term,
        "phase_b": share_b_term,
        "dead_time": chopper_answer(held_a, held_b, share_a, share_b) - share_a_term - share_b_term,
        "residual": DIVIDER_GAIN * residual,
    }
    terms["predicted"] = sum(terms.values())
    # the same sum split the other way, for the report
    terms["unchopped"] = (held_a + held_b) / 2
    terms["duty"] = (share_a - share_b) / 2 * (held_a - held_b)
    return terms


def square_response(levels, frequency, response, period=1 / CHOP_HZ, points=2000):
    """One period of a loop's steady-state answer to a square wave between two levels.

    levels: (first half, second half). frequency and response: the loop's transfer, complex,
    normalised to 1 at DC inside this function.
    """
    frequency = _finite("frequency", frequency)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not np.all(np.isfinite(response)):
        raise ModelError("response does not match its frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must rise")
    first, second = levels
    normalised = response / response[0]
    time = np.arange(points) / points * period
    wave = np.full(points, (first + second) / 2)
    for harmonic in range(1, HARMONICS + 1, 2):
        tone = harmonic / period
        if tone > frequency[-1]:
            break
        gain = np.interp(tone, frequency, normalised.real) + 1j * np.interp(tone, frequency, normalised.imag)
        amplitude = (first - second) / 2 * 4 / (np.pi * harmonic)
        wave += amplitude * np.abs(gain) * np.sin(2 * np.pi * tone * time + np.angle(gain))
    return time, wave


def ripple_pp(held_a, held_b, frequency, response, period=1 / CHOP_HZ):
    """Peak-to-peak output ripple at the chopping frequency from the held errors of each phase."""
    _, wave = square_response((held_a, held_b), frequency, response, period)
    return float(wave.max() - wave.min())


def flicker_fit(frequency, density, top_hz):
    """K and W of density^2 = K/f + W, fitted in relative terms up to top_hz."""
    frequency = _finite("frequency", frequency)
    power = _finite("density", density) ** 2
    used = frequency <= top_hz
    if np.count_nonzero(used) < 3:
        raise ModelError("fewer than three points up to %g Hz" % top_hz)
    basis = np.column_stack([1 / frequency[used], np.ones(np.count_nonzero(used))]) / power[used, None]
    (flicker, white), *_ = np.linalg.lstsq(basis, np.ones(np.count_nonzero(used)), rcond=None)
    if flicker < 0:
        flicker = 0.0
    return flicker, max(white, 0.0)


def moved_flicker(frequency, flicker, chop_hz=CHOP_HZ, guard_hz=BAND_LOW_HZ):
    """Power density of 1/f noise after square-wave chopping at chop_hz.

    Harmonic n carries (2/(n pi))^2 of the power on each side. Within guard_hz of a harmonic
    the noise counts as the chopping tone and is left out.
    """
    frequency = _finite("frequency", frequency)
    total = np.zeros_like(frequency)
    for harmonic in range(1, HARMONICS + 1, 2):
        weight = (2 / (np.pi * harmonic)) ** 2
        below = np.abs(harmonic * chop_hz - frequency)
        total += weight * flicker * (1 / np.maximum(below, guard_hz) + 1 / (harmonic * chop_hz + frequency))
    return total


def thermal_density(resistance, temp_c):
    """Voltage noise power density of a resistor, 4kTR (V^2/Hz)."""
    if resistance <= 0:
        raise ModelError("resistance must be positive")
    return 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * resistance


def output_noise(frequency, input_density, output_density, flicker_top_hz=1e3,
                 chop_hz=CHOP_HZ, band=(BAND_LOW_HZ, BAND_HIGH_HZ)):
    """Chopped output noise density and its integral over the band without the chopping tone.

    input_density, output_density: held-chopper .noise at VOUT and referred to VREF (V/rtHz).
    Their ratio is the loop's gain from the amplifier's input to VOUT. The 1/f part fitted
    below flicker_top_hz is taken out of the input density and put back moved to chop_hz.
    Returns the grid, the output density and its rms.
    """
    frequency = _finite("frequency", frequency)
    input_density = _finite("input density", input_density)
    output_density = _finite("output density", output_density)
    if not (frequency.shape == input_density.shape == output_density.shape):
        raise ModelError("noise vectors differ in length")
    if np.any(np.diff(frequency) <= 0) or np.any(input_density <= 0):
        raise ModelError("noise frequencies must rise and densities be positive")
    low, high = band
    top = high - BAND_LOW_HZ if high >= chop_hz else high
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < top:
        raise ModelError("the noise run does not cover %g to %g Hz" % (low, top))

    flicker, white = flicker_fit(frequency, input_density, flicker_top_hz)
    grid = np.geomspace(low, top, 2000)
    log_input = np.interp(np.log(grid), np.log(frequency), np.log(input_density ** 2))
    log_gain = np.interp(np.log(grid), np.log(frequency), np.log((output_density / input_density) ** 2))
    unchopped = np.maximum(np.exp(log_input) - flicker / grid, 0.0)
    chopped = unchopped + moved_flicker(grid, flicker, chop_hz)
    density = np.sqrt(chopped * np.exp(log_gain))
    rms = float(np.sqrt(trapezoid(density ** 2, grid)))
    return {"frequency": grid, "density": density, "rms": rms, "flicker": flicker, "white": white}
