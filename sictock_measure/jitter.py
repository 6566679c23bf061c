"""Period jitter estimate from the noise spectra of the charging current and of VREF."""

import re
import sys

import numpy as np

from .wave import MeasureError, main, read, run_dir

# The estimate windows the current noise over one core period. The nominal period is
# used, since the bench holds VC still and so measures no period of its own.
CORE_PERIOD_S = 61e-6


def integrate(frequency, density):
    return float(np.sum((density[1:] + density[:-1]) * np.diff(frequency)) / 2)


def charge_variance(frequency, current_density, period):
    """Variance of the charge that the noisy current adds over one period (C^2).

    current_density is the one-sided spectral density in A/sqrt(Hz).
    """
    # Above half the period's rate the window is replaced by its mean, 1 / (2 (pi f)^2),
    # because a logarithmic noise sweep samples its ripple far too coarsely there.
    exact = (np.sin(np.pi * frequency * period) / (np.pi * frequency)) ** 2
    mean = 1 / (2 * (np.pi * frequency) ** 2)
    window = np.where(frequency <= 1 / (2 * period), exact, mean)
    return integrate(frequency, current_density ** 2 * window)


def threshold_variance(frequency, voltage_density, period):
    """Variance of the trip level (V^2), from 1 / period up to the top of the spectrum."""
    band = frequency >= 1 / period
    if np.count_nonzero(band) < 2:
        raise MeasureError("the VREF spectrum has fewer than two points above 1 / period")
    return integrate(frequency[band], voltage_density[band] ** 2)


def operating_point(log):
    """charge_na and vref_v as the deck printed them into run.log."""
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}")
    values = {}
    for name in ("charge_na", "vref_v"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{log}: {len(found)} lines give {name}, one is needed")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{log}: {name} is {found[0]}, not a number")
    if values["charge_na"] <= 0 or values["vref_v"] <= 0:
        raise MeasureError(f"{log}: charge_na and vref_v must be positive, got {values}")
    return values["charge_na"] * 1e-9, values["vref_v"]


def estimate(current, vref, frequency_i, current_density, frequency_v, voltage_density, period=CORE_PERIOD_S):
    """Period jitter over period, in ppm: charge noise over I T and trip noise over VREF."""
    from_charge = np.sqrt(charge_variance(frequency_i, current_density, period)) / (current * period)
    from_trip = np.sqrt(threshold_variance(frequency_v, voltage_density, period)) / vref
    return 1e6 * float(np.hypot(from_charge, from_trip)), 1e6 * float(from_charge), 1e6 * float(from_trip)


def measure(folder):
    current, vref = operating_point(folder / "run.log")
    spectrum_i = read(folder / "current_noise.dat", ["current_noise"], scale="frequency")
    spectrum_v = read(folder / "vref_noise.dat", ["vref_noise"], scale="frequency")
    total, from_charge, from_trip = estimate(current, vref,
                                             spectrum_i["frequency"], spectrum_i["current_noise"],
                                             spectrum_v["frequency"], spectrum_v["vref_noise"])
    notes = ["jitter: an estimate from .noise at the ramp operating point, not a transient noise run"]
    return [("period_jitter_ppm", total), ("charge_jitter_ppm", from_charge),
            ("trip_jitter_ppm", from_trip)], notes


def cli(argv):
    return main(lambda: measure(run_dir()), "sictock_measure.jitter")


if __name__ == "__main__":
    sys.exit(cli(sys.argv))
