"""The model's figures over mismatch seeds: DNL, INL, SNDR and the residual offset."""

import numpy as np

from model import converter, linearity

# 40 fixed mismatch seeds; the noise of seed k's calibration and sine uses NOISE_BASE + k
MISMATCH_SEEDS = tuple(range(1, 41))
NOISE_BASE = 1000

# near-full-scale 97 kHz sine at 1 MS/s, 1000 coherent samples
SAMPLE_RATE = 1e6
RECORD = 1000
SINE_CYCLES = 97
# 10 mV inside each reference, so that the pedestal never clips the sine
SINE_AMPLITUDE = 0.39
SINE_OFFSET = 0.5 * (converter.VREFL + converter.VREFH)


def static_figures(adc):
    """Worst |DNL| and |INL| of one converter, from its noise-free transition levels."""
    levels = linearity.transitions(lambda volts: adc.convert(volts, noisy=False), converter.VREFL - 8 * converter.LSB,
                                   converter.VREFH + 8 * converter.LSB, converter.LSB)
    dnl, inl = linearity.dnl_inl(levels)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), levels


def sine_codes(adc, skew_s):
    """Codes of the test sine. The coarse comparators read the input through the preamplifier's pole, so on
    a slope they see it up to one time constant early; we take the whole time constant as the skew."""
    held = linearity.coherent_sine(RECORD, SINE_CYCLES, SINE_AMPLITUDE, SINE_OFFSET)
    phase = -2 * np.pi * SINE_CYCLES / RECORD * skew_s * SAMPLE_RATE
    early = linearity.coherent_sine(RECORD, SINE_CYCLES, SINE_AMPLITUDE, SINE_OFFSET, phase)
    omega = 2 * np.pi * SINE_CYCLES / RECORD * SAMPLE_RATE
    slope = linearity.coherent_sine(RECORD, SINE_CYCLES, SINE_AMPLITUDE * omega, 0.0, np.pi / 2)
    return adc.convert(held, coarse_seen=early, slope=slope)


def seed_figures(parameters, seed):
    adc = converter.Converter(parameters, converter.random_draw(parameters, seed), noise_seed=NOISE_BASE + seed)
    dnl, inl, _ = static_figures(adc)
    codes = sine_codes(adc, parameters["comparator"]["preamp_tau_ns"] * 1e-9)
    sndr = linearity.sndr_db(codes, SINE_CYCLES)
    coarse, fine = adc.residual_mv()
    return {"dnl_lsb": dnl, "inl_lsb": inl, "sndr_db": sndr,
            "residual_mv": float(max(np.max(np.abs(coarse)), np.max(np.abs(fine))))}


def over_seeds(parameters, seeds=MISMATCH_SEEDS):
    """Worst of each figure over the seeds (largest DNL, INL and residual, least SNDR), and the means."""
    each = [seed_figures(parameters, seed) for seed in seeds]
    result = {}
    for name in ("dnl_lsb", "inl_lsb", "residual_mv"):
        values = [entry[name] for entry in each]
        result[name] = max(values)
        result[f"{name}_mean"] = float(np.mean(values))
    values = [entry["sndr_db"] for entry in each]
    result["sndr_db"] = min(values)
    result["sndr_db_mean"] = float(np.mean(values))
    result["worst_dnl_seed"] = seeds[int(np.argmax([entry["dnl_lsb"] for entry in each]))]
    result["seeds"] = len(seeds)
    return result


def nominal_codes(parameters, volts):
    """Codes of the converter without mismatch or noise, as the adc bench compares them."""
    adc = converter.Converter(parameters)
    return adc.convert(np.asarray(volts, dtype=float), noisy=False)
