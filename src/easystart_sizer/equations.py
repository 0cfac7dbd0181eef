"""Opamp and noise equations of A Frequency-Scalable 14-bit ADC for Low Power Sensor Applications."""

import math

BOLTZMANN = 1.380649e-23


def positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def unity_gain_frequency(gm, cout):
    """ft = gm / (2 pi cout), equation 4.7."""
    positive(gm=gm, cout=cout)
    return gm / (2 * math.pi * cout)


def transconductance_for(ft, cout):
    """The gm that gives ft into cout, equation 4.7 turned round."""
    positive(ft=ft, cout=cout)
    return 2 * math.pi * ft * cout


def output_current(gm, veff):
    """Io = gm veff / 2 of a square-law device, equation 4.8."""
    positive(gm=gm, veff=veff)
    return gm * veff / 2


def slew_rate(io, cout):
    """Io / cout in V/s, equation 4.9."""
    positive(io=io, cout=cout)
    return io / cout


def noise_power(vpp, snr_db):
    """Mean square noise that leaves snr_db below a sine of vpp peak to peak, equation 2.4."""
    positive(vpp=vpp)
    if isinstance(snr_db, bool) or not isinstance(snr_db, (int, float)) or not math.isfinite(snr_db):
        raise ValueError(f"snr_db must be a number, not {snr_db!r}")
    return 0.5 * (vpp / 2) ** 2 * 10 ** (-snr_db / 10)


def sampling_capacitance(vpp, snr_db, temp_k=300.0):
    """The capacitance whose kT/C equals that noise, equations 2.5 to 2.7."""
    positive(temp_k=temp_k)
    return BOLTZMANN * temp_k / noise_power(vpp, snr_db)


def oversampling_ratio(capacitance, vpp, snr_db, temp_k=300.0):
    """The OSR that brings 4kT/C down to that noise, equations 4.2 to 4.4."""
    positive(capacitance=capacitance, temp_k=temp_k)
    return 4 * BOLTZMANN * temp_k / (capacitance * noise_power(vpp, snr_db))
