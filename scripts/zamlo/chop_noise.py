# ---------------------------------------------------------------------------
# chop_noise.py   chopped-mode noise estimate from a held-clock .noise run
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from noise_groups import DEVICE_TOTAL, GroupError, read_print

DEFAULT_FCH = 200e3

# The fit spans the flicker corner (about 16 kHz at tt) by two decades below
# and one above. 1 MHz is left out: the input-referred noise rises there with
# the falling loop gain, which W + K/f^af can't follow and which belongs to
# the transfer, not to the devices.
FIT_FREQUENCIES      = (10.0, 100.0, 1e3, 10e3, 100e3)
ESTIMATE_FREQUENCIES = (10.0, 1e3)
FIT_BAND             = (10.0, 1e6)

EXPONENT_RANGE = (0.2, 3.0)
EXPONENT_STEP  = 0.01

# highest odd harmonic of the flicker sum; the tail beyond is below 1e-8
HARMONICS = 200001

SUBGROUPS = [
    ("pair",         "inside",  r"xxc_x1_m[ab]\d+"),
    ("mirror",       "inside",  r"xxc_x1_m[cd]\d+"),
    ("CH2",          "inside",  r"xxc_xk2_ms\d+"),
    ("tail",         "outside", r"xxc_x1_mt"),
    ("CH1",          "outside", r"xxc_xk1_ms\d+"),
    ("second stage", "outside", r"xxc_x2_\w+"),
    ("bias",         "outside", r"xxb_\w+"),
    ("divider",      "outside", r"xxd_\w+"),
    ("rest",         "outside", r"xx[fk]_\w+"),
]
SIDES = ("inside", "outside")

SIDE_OF = {name: side for name, side, _ in SUBGROUPS}
PATTERNS = [(name, re.compile(pattern + "$")) for name, _, pattern in SUBGROUPS]

PRINT_LINE = re.compile(r"^(frequency|inoise_spectrum|onoise_spectrum|onoise_\S.*?) = (\S+)$")
FCH_LINE   = re.compile(r"^fch = (\S+)$")


class ChopNoiseError(GroupError):
    pass


# ---------------------------------------------------------------------------
# Device groups
# ---------------------------------------------------------------------------

def flat_name(device: str) -> str:
    """Flat instance name of a device total such as n.xdut.xxc_x1_ma1.nsg13_hv_pmos."""
    parts = device.lower().split(".")
    if len(parts) < 4 or parts[1] != "xdut":
        raise ChopNoiseError(f"device {device} lies outside the channel")
    return parts[-2]


def subgroup(device: str) -> str:
    name = flat_name(device)
    matches = [group for group, pattern in PATTERNS if pattern.match(name)]
    if len(matches) != 1:
        raise ChopNoiseError(f"device {device} ({name}) matches {len(matches)} groups, not one")
    return matches[0]


def group_powers(devices: dict, gain: float) -> dict:
    """Input-referred power density (V^2/Hz) of every sub-group."""
    powers = {}
    for device, value in devices.items():
        group = subgroup(device)
        powers[group] = powers.get(group, 0.0) + (value / gain) ** 2
    missing = [name for name, _, _ in SUBGROUPS if name not in powers]
    if missing:
        raise ChopNoiseError(f"no device of the channel lies in {', '.join(missing)}")
    return powers


def side_power(powers: dict, side: str) -> float:
    return sum(value for group, value in powers.items() if SIDE_OF[group] == side)


# ---------------------------------------------------------------------------
# Noise prints
# ---------------------------------------------------------------------------

@dataclass
class Point:
    frequency: float
    gain: float
    total: float
    groups: dict

    def side(self, side: str) -> float:
        return side_power(self.groups, side)


def check_print(path: Path) -> float:
    """The frequency of a print file in which every line was understood.

    noise_groups.read_print passes over lines that it does not know, so each
    line is read here first: a total, a device's total or a part of one.
    """
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ChopNoiseError(f"{path} can't be read ({error.strerror})") from None
    totals, parts, frequency = set(), [], None
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line:
            continue
        match = PRINT_LINE.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise ChopNoiseError(f"{path}:{number}: unread line '{line}'")
        device = DEVICE_TOTAL.match(line)
        if device:
            totals.add(device[1])
        elif match[1] == "frequency":
            frequency = value
        elif match[1] not in ("inoise_spectrum", "onoise_spectrum"):
            parts.append((number, match[1][len("onoise_"):]))
    for number, name in parts:
        if not any(name.startswith(total) and name[len(total)] in "_ " for total in totals
                   if len(name) > len(total)):
            raise ChopNoiseError(f"{path}:{number}: {name} is a part of no device total")
    if not frequency:
        raise ChopNoiseError(f"{path} has no frequency")
    return frequency


def read_point(path: Path) -> Point:
    frequency = check_print(path)
    devices, output, gain = read_print(path)
    return Point(frequency, gain, (output / gain) ** 2, group_powers(devices, gain))


def read_points(folder: Path, pattern: str = "noise_*.txt") -> list:
    paths = sorted(folder.glob(pattern))
    if not paths:
        raise ChopNoiseError(f"{folder} holds no {pattern}")
    points = sorted((read_point(path) for path in paths), key=lambda point: point.frequency)
    frequencies = [point.frequency for point in points]
    if len(set(frequencies)) != len(frequencies):
        raise ChopNoiseError(f"{folder} holds two prints at one frequency")
    return points


def point_at(points: list, frequency: float) -> Point:
    for point in points:
        if math.isclose(point.frequency, frequency, rel_tol=1e-6):
            return point
    raise ChopNoiseError(f"no print at {frequency:g} Hz")


def read_fch(path: Path) -> float:
    """The chopping frequency that the deck wrote."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ChopNoiseError(f"{path} can't be read ({error.strerror})") from None
    matches = [FCH_LINE.match(line) for line in lines]
    if len(lines) != 1 or not matches[0]:
        raise ChopNoiseError(f"{path} does not hold one line 'fch = value'")
    try:
        fch = float(matches[0][1])
    except ValueError:
        raise ChopNoiseError(f"{path}: fch '{matches[0][1]}' is not a number") from None
    if not fch > 0:
        raise ChopNoiseError(f"{path}: fch is {fch:g}")
    return fch


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    white: float
    flicker: float
    exponent: float = 1.0

    def __call__(self, frequency):
        return self.white + self.flicker / np.power(frequency, self.exponent)


def _linear_fit(frequencies: np.ndarray, powers: np.ndarray, exponent: float) -> tuple:
    """White and flicker terms at one exponent, both at least zero, and the relative residual."""
    columns = np.stack([1 / powers, frequencies ** -exponent / powers], axis=1)
    target = np.ones_like(powers)
    candidates = []
    solution = np.linalg.lstsq(columns, target, rcond=None)[0]
    if np.all(solution >= 0):
        candidates.append(solution)
    for keep in (0, 1):
        alone = columns[:, keep]
        value = max(float(alone @ target / (alone @ alone)), 0.0)
        candidates.append(np.array([value, 0.0]) if keep == 0 else np.array([0.0, value]))
    residuals = [float(np.sum((columns @ candidate - target) ** 2)) for candidate in candidates]
    best = int(np.argmin(residuals))
    return candidates[best], residuals[best]


def fit_spectrum(frequencies, powers) -> Fit:
    """W + K/f^af through at least four power densities between 10 Hz and 1 MHz."""
    frequencies = np.asarray(frequencies, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if frequencies.shape != powers.shape or len(set(frequencies)) < 4:
        raise ChopNoiseError(f"a fit needs four frequencies or more, not {len(set(frequencies))}")
    if np.any(frequencies < FIT_BAND[0]) or np.any(frequencies > FIT_BAND[1]):
        raise ChopNoiseError(f"fit frequencies {frequencies} leave {FIT_BAND[0]:g} Hz to {FIT_BAND[1]:g} Hz")
    if not np.all(np.isfinite(powers)) or np.any(powers <= 0):
        raise ChopNoiseError(f"a fit needs positive densities, not {powers}")

    def residual(exponent):
        return _linear_fit(frequencies, powers, exponent)[1]

    grid = np.arange(EXPONENT_RANGE[0], EXPONENT_RANGE[1] + EXPONENT_STEP / 2, EXPONENT_STEP)
    start = grid[int(np.argmin([residual(exponent) for exponent in grid]))]

    # golden section within one grid step either side
    low, high = max(start - EXPONENT_STEP, EXPONENT_RANGE[0]), min(start + EXPONENT_STEP, EXPONENT_RANGE[1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if residual(left) < residual(right):
            high = right
        else:
            low = left
    exponent = (low + high) / 2
    (white, flicker), _ = _linear_fit(frequencies, powers, exponent)
    return Fit(float(white), float(flicker), float(exponent))


def fit_error(fit: Fit, frequencies, powers) -> float:
    """Largest relative error of the fitted density (V/rtHz) at the fitted points."""
    powers = np.asarray(powers, dtype=float)
    return float(np.max(np.abs(np.sqrt(fit(np.asarray(frequencies, dtype=float)) / powers) - 1)))


def fit_points(points: list, group: str, frequencies=FIT_FREQUENCIES) -> Fit:
    """Fit of a side (inside, outside) or a sub-group over the fit frequencies."""
    chosen = [point_at(points, frequency) for frequency in frequencies]
    if group in SIDES:
        powers = [point.side(group) for point in chosen]
    else:
        powers = [point.groups[group] for point in chosen]
    return fit_spectrum(frequencies, powers)


# ---------------------------------------------------------------------------
# Chopping
# ---------------------------------------------------------------------------

def demodulated(fit: Fit, frequency, fch: float):
    """Baseband density of a spectrum between the choppers (V^2/Hz).

    The chopping square wave's odd harmonics k carry 8/(pi k)^2 of the power,
    half of it from each side of k fch. The weights sum to one, so the white
    floor passes unchanged and only the flicker term is summed.
    """
    frequency = np.asarray(frequency, dtype=float)
    if not fch > 0:
        raise ValueError(f"fch must be positive, not {fch}")
    if np.any(frequency <= 0) or np.any(frequency >= fch):
        raise ValueError(f"the estimate holds between 0 and fch = {fch:g} Hz, not at {frequency}")
    harmonics = np.arange(1, HARMONICS + 1, 2, dtype=float)
    weights = 4 / (np.pi * harmonics) ** 2
    below = (harmonics * fch - frequency[..., None]) ** -fit.exponent
    above = (harmonics * fch + frequency[..., None]) ** -fit.exponent
    folded = np.sum(weights * (below + above), axis=-1)
    return fit.white + fit.flicker * folded


def estimate(frequency, outside, inside: Fit, fch: float):
    """Chopped input-referred density (V^2/Hz): the outside kept, the inside demodulated."""
    return np.asarray(outside, dtype=float) + demodulated(inside, frequency, fch)


@dataclass
class Estimate:
    fch: float
    points: list
    fits: dict

    def chopped(self, frequency: float) -> float:
        outside = point_at(self.points, frequency).side("outside")
        return float(estimate(frequency, outside, self.fits["inside"], self.fch))

    def inside(self, frequency: float) -> float:
        return float(demodulated(self.fits["inside"], frequency, self.fch))

    def unchopped(self, frequency: float) -> float:
        return point_at(self.points, frequency).total


def chopped_estimate(points: list, fch: float) -> Estimate:
    groups = [*SIDES, *(name for name, _, _ in SUBGROUPS)]
    return Estimate(fch, points, {group: fit_points(points, group) for group in groups})


def nv(power: float) -> float:
    """A power density in V^2/Hz as nV/rtHz."""
    return math.sqrt(power) * 1e9


# ---------------------------------------------------------------------------
# Transient cross-check
# ---------------------------------------------------------------------------

def noise_record(fit: Fit, step: float, count: int, seed: int) -> np.ndarray:
    """A seeded record (V) whose one-sided density is the fit, sampled every step."""
    rng = np.random.default_rng(seed)
    frequencies = np.fft.rfftfreq(count, step)
    density = np.zeros_like(frequencies)
    density[1:] = fit(frequencies[1:])
    scale = np.sqrt(density * count / (2 * step))
    spectrum = scale * (rng.standard_normal(len(scale)) + 1j * rng.standard_normal(len(scale))) / math.sqrt(2)
    if count % 2 == 0:
        spectrum[-1] = abs(spectrum[-1]) * math.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def chop_sign(time, fch: float, delay: float) -> np.ndarray:
    """+1 while the clock is low and -1 while it is high, for a clock that rises at delay."""
    phase = np.mod(np.asarray(time, dtype=float) - delay, 1 / fch) * fch
    return np.where(phase < 0.5, -1.0, 1.0)


def welch(signal, step: float, segment: int) -> tuple:
    """One-sided density (V^2/Hz) by Hann segments with half overlap, each less its mean."""
    signal = np.asarray(signal, dtype=float)
    if len(signal) < segment:
        raise ValueError(f"a record of {len(signal)} samples is shorter than one segment of {segment}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    starts = range(0, len(signal) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = signal[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = 2 * step * power / (len(starts) * np.sum(window ** 2))
    density[0] /= 2
    if segment % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(segment, step), density


def band_mean(frequencies, density, low: float, high: float) -> float:
    """Mean density over a band that keeps two bins clear of DC.

    Each segment's mean is taken out before its window, which lowers the
    first bin, so the band must start at the second bin or above.
    """
    if low < 2 * frequencies[1]:
        raise ValueError(f"a band from {low:g} Hz reaches the first bin of {frequencies[1]:g} Hz")
    chosen = (frequencies >= low) & (frequencies <= high)
    if not np.any(chosen):
        raise ValueError(f"no bin between {low:g} Hz and {high:g} Hz")
    return float(np.mean(density[chosen]))
