# ---------------------------------------------------------------------------
# model_fit.py   fits of the op-amp model to block responses
# ---------------------------------------------------------------------------

import math

import numpy as np

# c1 and r2 only set the model's internal impedance levels. c1 is Cc of
# stage2 (cap_cmim, 42 um square), so that gm1 and itail keep their
# transistor meaning: gm1 = 2 pi GBW Cc and itail = SR Cc.
C1_FARAD = 2.65e-12
R2_OHM   = 1e3

SK_ITERATIONS = 40
SK_TOLERANCE  = 1e-9
FIT_ERROR_DB  = 1.0
FIT_ERROR_DEG = 6.0

# mirror pole candidates, log spaced about the top of the fit band
MIRROR_SCAN_POINTS = 161
MIRROR_SCAN_SPAN   = (0.01, 10.0)

# noise spectra: densest spacing allowed, second-stage pole candidates
# from the fit band's low end to ten times its top, and the fit's tolerance
NOISE_MAX_STEP_DECADES = 0.1
NOISE_POLE_PER_DECADE  = 100
NOISE_POLE_SPAN        = 10.0
NOISE_FIT_ERROR_DB     = 1.0

# physical range of every fitted parameter: (low, high)
PHYSICAL_RANGE = {
    "gm1":           (1e-6, 1.0),
    "itail":         (1e-6, 1e-2),
    "vos":           (-0.05, 0.05),
    "cin_diff":      (0.0, 50e-12),
    "cin_cm":        (0.0, 50e-12),
    "r1":            (1e3, 1e12),
    "gm2":           (1e-6, 1.0),
    "c2":            (1e-16, 1e-9),
    "fm":            (1e3, 1e11),
    "gout":          (0.3, 1.2),
    "rout":          (1.0, 1e4),
    "a2":            (-1.0, 1.0),
    "a3":            (-1.0, 1.0),
    "en_white":      (1e-10, 1e-6),
    "en_flicker_1k": (1e-10, 1e-5),
    "af":            (0.2, 2.5),
    "en_stage2":     (1e-10, 1e-4),
    "fc_stage2":     (1e3, 1e10),
}


class FitError(ValueError):
    pass


def _finite(label, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{label}: input holds NaN or infinite values")


# ---------------------------------------------------------------------------
# Open-loop response
# ---------------------------------------------------------------------------

def mirror_doublet(freq, fm_hz):
    """(1 + s/2wm) / (1 + s/wm): half the signal passes the mirror's pole."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return (1 + s / (4 * np.pi * fm_hz)) / (1 + s / (2 * np.pi * fm_hz))


def response(freq, a0, p1_hz, p2_hz, fz_hz, fm_hz=None):
    """a0 (1 + s/wz) / ((1 + s/p1)(1 + s/p2)), all frequencies in Hz, times
    the mirror's doublet when fm_hz is given."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gain = (a0 * (1 + s / (2 * np.pi * fz_hz))
            / ((1 + s / (2 * np.pi * p1_hz)) * (1 + s / (2 * np.pi * p2_hz))))
    if fm_hz is not None:
        gain = gain * mirror_doublet(freq, fm_hz)
    return gain


def fit_open_loop(freq, gain, f_low, f_high, strict=True, fm_hz=None) -> dict:
    """Two poles and a zero fitted to a complex open-loop gain between f_low
    and f_high, by Sanathanan-Koerner iteration on the relative error.

    fz_hz is positive for a zero in the left half plane and negative for one
    in the right half plane. The fit is refused when the iteration does not
    settle or when a pole is complex or unstable. With strict, it is also
    refused when the fitted response leaves the simulated one by more than
    FIT_ERROR_DB or FIT_ERROR_DEG anywhere in the band; otherwise
    check_open_loop does that later. With fm_hz, the mirror's doublet at
    that pole is divided out before the fit and kept in the error.
    """
    freq = np.asarray(freq)
    gain = np.asarray(gain)
    if np.iscomplexobj(freq):
        freq = freq.real
    freq = freq.astype(float)
    gain = gain.astype(complex)
    if freq.ndim != 1 or freq.shape != gain.shape:
        raise FitError(f"open loop: frequency and gain differ in shape, "
                       f"{freq.shape} and {gain.shape}")
    _finite("open loop", freq, gain)
    if not 0 < f_low < f_high:
        raise FitError(f"open loop: band {f_low:g} Hz to {f_high:g} Hz is empty")
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 12:
        raise FitError(f"open loop: only {np.count_nonzero(band)} points between "
                       f"{f_low:g} Hz and {f_high:g} Hz")
    f = freq[band]
    measured = gain[band]
    if np.any(measured == 0):
        raise FitError("open loop: gain is zero at some frequency")
    h = measured if fm_hz is None else measured / mirror_doublet(f, fm_hz)

    # H (1 + b1 s + b2 s^2) = a0 + a1 s, solved in s scaled to the band
    scale = 2 * np.pi * math.sqrt(f_low * f_high)
    s = 1j * 2 * np.pi * f / scale
    weight = 1 / np.abs(h)
    previous = None
    for _ in range(SK_ITERATIONS):
        columns = np.column_stack([np.ones_like(s), s, -h * s, -h * s**2]) * weight[:, None]
        target = h * weight
        matrix = np.vstack([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        if previous is not None and np.max(
                np.abs(solution - previous) / np.maximum(np.abs(solution), 1e-30)) < SK_TOLERANCE:
            break
        previous = solution
        weight = 1 / np.abs(h * (1 + solution[2] * s + solution[3] * s**2))
    else:
        raise FitError(f"open loop: fit did not settle in {SK_ITERATIONS} iterations")

    a0, a1, b1, b2 = solution
    if a0 <= 0:
        raise FitError(f"open loop: DC gain fits as {a0:.4g}, not positive")
    if b2 <= 0 or b1 <= 0 or b1 * b1 < 4 * b2:
        raise FitError(f"open loop: poles are not real and stable "
                       f"(1 + {b1:.4g} s + {b2:.4g} s^2 in the band's scale)")
    if a1 == 0:
        raise FitError("open loop: no zero in the fitted response")
    roots = np.sort(np.abs(np.roots([b2, b1, 1.0]).real)) * scale / (2 * np.pi)
    fit = {
        "a0": float(a0),
        "p1_hz": float(roots[0]),
        "p2_hz": float(roots[1]),
        "fz_hz": float(a0 / a1 * scale / (2 * np.pi)),
    }
    fit["gbw_hz"] = fit["a0"] * fit["p1_hz"]
    if fm_hz is not None:
        fit["fm_hz"] = float(fm_hz)

    modelled = response(f, fit["a0"], fit["p1_hz"], fit["p2_hz"], fit["fz_hz"], fm_hz)
    fit["error_db"] = float(np.max(np.abs(20 * np.log10(np.abs(modelled / measured)))))
    fit["error_deg"] = float(np.max(np.abs(np.degrees(np.angle(modelled / measured)))))
    fit["band_hz"] = (float(f_low), float(f_high))
    if strict:
        check_open_loop(fit)
    return fit


def _error_share(fit: dict) -> float:
    return max(fit["error_db"] / FIT_ERROR_DB, fit["error_deg"] / FIT_ERROR_DEG)


def fit_open_loop_mirror(freq, gain, f_low, f_high) -> dict:
    """fit_open_loop, not strict, with the mirror's pole taken from a scan
    about the band's top; the candidate that leaves the response least wins."""
    low, high = MIRROR_SCAN_SPAN
    best = None
    refusal = None
    for fm_hz in np.geomspace(low * f_high, high * f_high, MIRROR_SCAN_POINTS):
        try:
            fit = fit_open_loop(freq, gain, f_low, f_high, strict=False, fm_hz=fm_hz)
        except FitError as error:
            refusal = refusal or error
            continue
        if best is None or _error_share(fit) < _error_share(best):
            best = fit
    if best is None:
        raise FitError(f"{refusal} (at every mirror pole tried)")
    return best


def fit_open_loop_bands(freq, gain, f_low, f_highs) -> dict:
    """fit_open_loop_mirror over the bands of f_low to f_highs, in order.

    The first fit that stays within FIT_ERROR_DB and FIT_ERROR_DEG is taken,
    else the first that is not refused, so that check_open_loop can name its
    error. Refused with every reason when no band gives a fit.
    """
    refusals = []
    fits = []
    for f_high in f_highs:
        try:
            fit = fit_open_loop_mirror(freq, gain, f_low, f_high)
        except FitError as error:
            refusals.append(f"band to {f_high:g} Hz: {error}")
            continue
        if _error_share(fit) <= 1:
            return fit
        fits.append(fit)
    if fits:
        return fits[0]
    raise FitError("; ".join(refusals) or "open loop: no band given")


def check_open_loop(fit: dict) -> None:
    if _error_share(fit) > 1:
        low, high = fit["band_hz"]
        raise FitError(f"open loop: fit leaves the response by up to {fit['error_db']:.2f} dB "
                       f"and {fit['error_deg']:.1f} deg between {low:g} Hz and {high:g} Hz")


def loop_crossing(freq, gain, beta) -> float:
    """Lowest frequency where |beta A| falls through 1, log-interpolated."""
    freq = np.asarray(freq).real.astype(float)
    magnitude = np.abs(beta * np.asarray(gain))
    _finite("loop crossing", freq, magnitude)
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError(f"loop crossing: |beta A| does not fall through 1 between "
                       f"{freq[0]:g} Hz and {freq[-1]:g} Hz")
    index = below[0] - 1
    upper, lower = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = upper / (upper - lower)
    log_freq = np.log(freq)
    return float(np.exp(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index])))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def fit_noise(freq, density) -> dict:
    """White level, flicker level at 1 kHz and exponent from three densities.

    en(f)^2 = en_white^2 + en_flicker_1k^2 (1 kHz / f)^af holds exactly at the
    three points when they are evenly spaced in log frequency. Densities are
    in V/rtHz.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != (3,) or density.shape != (3,):
        raise FitError(f"noise: three points are needed, not {freq.shape} and {density.shape}")
    _finite("noise", freq, density)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("noise: frequencies must be positive and increasing")
    if abs(math.log(freq[1] / freq[0]) - math.log(freq[2] / freq[1])) > 1e-6:
        raise FitError("noise: the three frequencies must be evenly spaced in log frequency")
    if np.any(density <= 0):
        raise FitError("noise: densities must be positive")

    low, middle, high = density**2
    curvature = low + high - 2 * middle
    if not low > middle > high or curvature <= 0:
        raise FitError("noise: the three points do not fall as white plus 1/f^af noise")
    white = (low * high - middle**2) / curvature
    flicker = middle - white
    if white <= 0 or flicker <= 0 or low - white <= 0:
        raise FitError(f"noise: white level fits as {white:.4g} V^2/Hz and flicker as "
                       f"{flicker:.4g} V^2/Hz, not both positive")
    exponent = math.log((low - white) / flicker) / math.log(freq[1] / freq[0])
    flicker_1k = flicker * (freq[1] / 1e3) ** exponent
    return {"en_white": math.sqrt(white), "en_flicker_1k": math.sqrt(flicker_1k),
            "af": exponent}


def noise_density(freq, en_white, en_flicker_1k, af):
    freq = np.asarray(freq, dtype=float)
    return np.sqrt(en_white**2 + en_flicker_1k**2 * (1e3 / freq) ** af)


def stage2_referral(freq, loop: dict, fc_hz):
    """|H| from a voltage at the model's second-stage input, entering after
    the zero, to the input: (1/a0 + jf/GBW) over the mirror's doublet, the
    zero and the noise's own pole at fc_hz."""
    freq = np.asarray(freq, dtype=float)
    h = ((1 / loop["a0"] + 1j * freq / loop["gbw_hz"])
         / (mirror_doublet(freq, loop["fm_hz"]) * (1 + 1j * freq / loop["fz_hz"])
            * (1 + 1j * freq / fc_hz)))
    return np.abs(h)


def _check_spectrum(label, freq, density, low, high):
    """The points of a spectrum from low to high, which must both be points
    of it, spaced at most NOISE_MAX_STEP_DECADES apart."""
    freq = np.asarray(freq)
    if np.iscomplexobj(freq):
        freq = freq.real
    freq = freq.astype(float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or density.shape != freq.shape:
        raise FitError(f"{label}: frequency and density differ in shape, "
                       f"{freq.shape} and {density.shape}")
    _finite(label, freq, density)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError(f"{label}: frequencies must be positive and increasing")
    if not 0 < low < high:
        raise FitError(f"{label}: band {low:g} Hz to {high:g} Hz is empty")
    ends = []
    for end in (low, high):
        match = np.nonzero(np.abs(freq / end - 1) < 1e-6)[0]
        if len(match) == 0:
            raise FitError(f"{label}: the spectrum has no point at {end:g} Hz")
        ends.append(match[0])
    f = freq[ends[0]:ends[1] + 1]
    d = density[ends[0]:ends[1] + 1]
    step = np.max(np.diff(np.log10(f)))
    if step > NOISE_MAX_STEP_DECADES * (1 + 1e-6):
        raise FitError(f"{label}: too few points between {low:g} Hz and {high:g} Hz "
                       f"({step:.3g} decades apart, at most {NOISE_MAX_STEP_DECADES:g})")
    if np.any(d <= 0):
        raise FitError(f"{label}: densities must be positive")
    return f, d


def integrated_noise(freq, density, low, high) -> float:
    """rms of a density in V/rtHz from low to high, both points of it.

    Between two points the power density is taken as a power of f, so that
    white, 1/f and f^2 spectra integrate exactly.
    """
    f, d = _check_spectrum("integrated noise", freq, density, low, high)
    power = d**2
    ratio = f[1:] / f[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    grown = slope + 1
    flat = np.abs(grown) < 1e-9
    safe = np.where(flat, 1.0, grown)
    segments = np.where(flat, power[:-1] * f[:-1] * np.log(ratio),
                        power[:-1] * f[:-1] * (ratio**safe - 1) / safe)
    return float(math.sqrt(np.sum(segments)))


def fit_noise_rise(freq, density, base, loop: dict, low, high) -> dict:
    """en_stage2 and fc_stage2 of the rise above the white level.

    density and base are the measured and the white-plus-flicker densities
    at freq. For each pole on a log scan, en_stage2^2 is the least-squares
    fit of base^2 + en_stage2^2 |H|^2 to density^2 in relative terms between
    low and high; the pole that leaves the spectrum least wins. Refused when
    no positive level fits, when the best pole is the scan's lowest (the
    excess does not rise in the band), or when the fit leaves the density by
    more than NOISE_FIT_ERROR_DB.
    """
    f, d = _check_spectrum("noise rise", freq, density, low, high)
    _, b = _check_spectrum("noise rise, white level", freq, base, low, high)
    measured = d**2
    excess = (measured - b**2) / measured
    poles = np.geomspace(low, NOISE_POLE_SPAN * high,
                         int(round(NOISE_POLE_PER_DECADE
                                   * math.log10(NOISE_POLE_SPAN * high / low))) + 1)
    best = None
    for pole in poles:
        shape = stage2_referral(f, loop, pole) ** 2 / measured
        level = float(np.dot(shape, excess) / np.dot(shape, shape))
        if level <= 0:
            continue
        residual = float(np.sum((level * shape - excess) ** 2))
        if best is None or residual < best[0]:
            best = (residual, pole, level)
    if best is None:
        raise FitError(f"noise rise: no positive level fits between {low:g} Hz and {high:g} Hz")
    _, pole, level = best
    if pole == poles[0]:
        raise FitError(f"noise rise: the excess over the white level does not rise "
                       f"between {low:g} Hz and {high:g} Hz")
    fitted = np.sqrt(b**2 + level * stage2_referral(f, loop, pole) ** 2)
    error_db = float(np.max(np.abs(20 * np.log10(fitted / d))))
    if error_db > NOISE_FIT_ERROR_DB:
        raise FitError(f"noise rise: fit leaves the density by up to {error_db:.2f} dB "
                       f"between {low:g} Hz and {high:g} Hz")
    return {"en_stage2": math.sqrt(level), "fc_stage2": float(pole), "error_db": error_db}


# ---------------------------------------------------------------------------
# Output stage and slew
# ---------------------------------------------------------------------------

def fit_output_stage(x, loaded, unloaded, swing) -> dict:
    """Cubic of the loaded follower around its idle point, and its gain unloaded.

    x is the follower's gate less its idle value, loaded and unloaded are the
    outputs. The cubic is fitted where the loaded output lies within swing of
    its idle value. a2 and a3 are taken relative to the linear term, so they
    hold for the source behind rout as well as for the loaded output.
    """
    x = np.asarray(x, dtype=float)
    loaded = np.asarray(loaded, dtype=float)
    unloaded = np.asarray(unloaded, dtype=float)
    if x.ndim != 1 or loaded.shape != x.shape or unloaded.shape != x.shape:
        raise FitError("output stage: sweep vectors differ in shape")
    _finite("output stage", x, loaded, unloaded)
    if np.any(np.diff(x) <= 0):
        raise FitError("output stage: sweep is not increasing")
    if x[0] >= 0 or x[-1] <= 0:
        raise FitError("output stage: sweep does not span its idle point")
    idle = float(np.interp(0.0, x, loaded))
    window = np.abs(loaded - idle) <= swing
    if np.count_nonzero(window) < 10:
        raise FitError(f"output stage: only {np.count_nonzero(window)} sweep points "
                       f"within {swing} V of idle")
    if window[0] or window[-1]:
        raise FitError(f"output stage: sweep ends before the output leaves {swing} V of idle")
    c3, c2, c1, _ = np.polyfit(x[window], loaded[window], 3)
    if c1 <= 0:
        raise FitError(f"output stage: loaded gain fits as {c1:.4g}")
    near = np.abs(x) <= 0.05
    if np.count_nonzero(near) < 3:
        raise FitError("output stage: too few points near idle for the unloaded gain")
    gain_unloaded = float(np.polyfit(x[near], unloaded[near], 1)[0])
    return {"gain_loaded": float(c1), "gout": gain_unloaded,
            "a2": float(c2 / c1), "a3": float(c3 / c1)}


def output_resistance(current, voltage) -> float:
    """dV/dI of an output at its idle point, the current being driven into it."""
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if current.ndim != 1 or voltage.shape != current.shape or len(current) < 3:
        raise FitError("output resistance: sweep needs at least three points")
    _finite("output resistance", current, voltage)
    return float(np.polyfit(current, voltage, 1)[0])


def slew_rate(t, v, start, low, high) -> float:
    """Rate between the first crossings of low and high after start, in V/s;
    a falling edge is given with low above high and reads negative."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 3:
        raise FitError("slew: record needs at least three points")
    _finite("slew", t, v)
    times = []
    for level in (low, high):
        after = np.nonzero(t >= start)[0]
        rising = high > low
        crossed = after[(v[after] >= level) if rising else (v[after] <= level)]
        if len(crossed) == 0 or crossed[0] == 0:
            raise FitError(f"slew: output never reaches {level:.3f} V after {start:g} s")
        index = crossed[0]
        fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
        times.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
    if times[1] <= times[0]:
        raise FitError("slew: edge crossings out of order")
    return float((high - low) / (times[1] - times[0]))


def _polynomial_inverse(target, gout, a2, a3, limit) -> float:
    """x of gout (x + a2 x^2 + a3 x^3) = target by bisection on [0, limit]."""
    def output(value):
        return gout * (value + a2 * value**2 + a3 * value**3)
    low, high = 0.0, limit
    if (output(high) - target) * (output(low) - target) > 0:
        raise FitError(f"output stage: the polynomial never reaches {target:+.3f} V "
                       f"within {limit:+.3f} V of idle")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (output(middle) - target) * (output(low) - target) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

def model_parameters(open_loop: dict, measured: dict, noise: dict, output: dict) -> dict:
    """Verilog-A parameters of zamlo_opamp from the block fits.

    measured holds slew_v_per_s, vos, vout_idle, vol, voh, rout, cin_diff and
    cin_cm. The loaded follower gain closes the chain, so that the model's
    open-loop gain into the same load is a0.
    """
    gbw = open_loop["gbw_hz"]
    gm1 = 2 * np.pi * gbw * C1_FARAD
    loaded = output["gain_loaded"]
    gout = output["gout"]
    a2, a3 = output["a2"], output["a3"]
    idle = measured["vout_idle"]

    # limits of the linear part, so that the polynomial lands on the
    # measured output limits; the loaded-to-unloaded ratio undoes the load
    limits = {}
    for name, swing in (("vol", measured["vol"] - idle), ("voh", measured["voh"] - idle)):
        source_swing = swing * gout / loaded
        x = _polynomial_inverse(source_swing, gout, a2, a3, 3.0 * source_swing / gout)
        limits[name] = idle + gout * x

    parameters = {
        "gm1":           gm1,
        "itail":         measured["slew_v_per_s"] * C1_FARAD,
        "vos":           measured["vos"],
        "cin_diff":      measured["cin_diff"],
        "cin_cm":        measured["cin_cm"],
        "r1":            open_loop["a0"] / gm1,
        "c1":            C1_FARAD,
        "gm2":           1 / (loaded * R2_OHM),
        "r2":            R2_OHM,
        "c2":            1 / (2 * np.pi * open_loop["p2_hz"] * R2_OHM),
        "fz":            open_loop["fz_hz"],
        "fm":            open_loop["fm_hz"],
        "gout":          gout,
        "rout":          measured["rout"],
        "a2":            a2,
        "a3":            a3,
        "vout_idle":     idle,
        "vol":           limits["vol"],
        "voh":           limits["voh"],
        "en_white":      noise["en_white"],
        "en_flicker_1k": noise["en_flicker_1k"],
        "af":            noise["af"],
        "en_stage2":     noise["en_stage2"],
        "fc_stage2":     noise["fc_stage2"],
    }
    check_parameters(parameters)
    return {name: float(value) for name, value in parameters.items()}


def check_parameters(parameters: dict) -> None:
    for name, (low, high) in PHYSICAL_RANGE.items():
        value = parameters[name]
        if not math.isfinite(value) or not low <= value <= high:
            raise FitError(f"parameter {name} = {value:.4g} lies outside its physical "
                           f"range {low:g} to {high:g}")
    if not parameters["vol"] < parameters["vout_idle"] < parameters["voh"]:
        raise FitError(f"output limits vol = {parameters['vol']:.3f} V and voh = "
                       f"{parameters['voh']:.3f} V do not bracket the idle output "
                       f"{parameters['vout_idle']:.3f} V")
    if parameters["fz"] == 0 or not math.isfinite(parameters["fz"]):
        raise FitError(f"parameter fz = {parameters['fz']} is not a finite zero")


def model_card(name: str, parameters: dict) -> str:
    """A .model line for the compiled zamlo_opamp, one parameter a line."""
    width = max(len(key) for key in parameters)
    lines = [f".model {name} zamlo_opamp"]
    lines += [f"+ {key:<{width}} = {value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
