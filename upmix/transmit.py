"""Sideband, carrier and image figures of the transmit spectrum."""

from __future__ import annotations

import math
from dataclasses import dataclass

from upmix.spectrum import Tone, dbm_from_watts, measure_tones, watts_from_dbm
from upmix.waveform import MeasurementError

LO_FREQUENCY = 5.25e9
BASEBAND_FREQUENCY = 10e6
LOAD_OHM = 50.0

RATED_EMF_PEAK_V = 0.126
# 50 ohm a leg, so 100 ohm differential
BASEBAND_SOURCE_OHM = 100.0

BOTH_CHANNELS_DB = 10.0 * math.log10(2.0)


def available_power_w(emf_peak_v: float, source_ohm: float = BASEBAND_SOURCE_OHM) -> float:
    if not (math.isfinite(source_ohm) and source_ohm > 0):
        raise MeasurementError(f"source resistance {source_ohm!r} ohm")
    return emf_peak_v**2 / (8.0 * source_ohm)


def emf_peak_for_dbm(available_dbm: float, source_ohm: float = BASEBAND_SOURCE_OHM) -> float:
    return math.sqrt(8.0 * source_ohm * 1e-3 * 10.0 ** (available_dbm / 10.0))


# 126 mV peak differential EMF from 50 ohm a leg is -17.02 dBm available.
RATED_AVAILABLE_DBM = dbm_from_watts(available_power_w(RATED_EMF_PEAK_V))

RATED_OUTPUT_DBM = -12.0


def voltage_gain(carrier_before: complex, carrier_after: complex, offset_step_v: float) -> float:
    """Output carrier amplitude per volt of differential baseband DC, from the carrier phasors of
    two runs whose I offset differs by offset_step_v. A baseband tone of differential EMF A on I
    and Q then gives an upper sideband of this gain times A."""
    if not (math.isfinite(offset_step_v) and offset_step_v != 0):
        raise MeasurementError(f"offset step {offset_step_v!r} V")
    change = abs(carrier_after - carrier_before)
    if not (math.isfinite(change) and change > 0):
        raise MeasurementError(f"carrier change {change!r} V, no gain can be read from it")
    return change / abs(offset_step_v)


def emf_peak_for_output(gain: float, output_dbm: float = RATED_OUTPUT_DBM, load_ohm: float = LOAD_OHM) -> float:
    """Differential baseband EMF that gives output_dbm of upper sideband at a voltage gain."""
    if not (math.isfinite(gain) and gain > 0):
        raise MeasurementError(f"voltage gain {gain!r}")
    return math.sqrt(2.0 * load_ohm * watts_from_dbm(output_dbm)) / gain


def sideband_frequencies(
    lo_frequency: float = LO_FREQUENCY, baseband_frequency: float = BASEBAND_FREQUENCY
) -> tuple[float, float, float]:
    """Upper sideband, carrier and image."""
    return lo_frequency + baseband_frequency, lo_frequency, lo_frequency - baseband_frequency


def conversion_gain_db(output_dbm: float, available_dbm: float = RATED_AVAILABLE_DBM) -> float:
    """Upper sideband power in the load over one baseband channel's available power."""
    return output_dbm - available_dbm


def equivalent_offset_mv(carrier_amplitude: float, upper_amplitude: float, rated_mv: float = 1e3 * RATED_EMF_PEAK_V) -> float:
    if not upper_amplitude > 0:
        raise MeasurementError(f"upper sideband amplitude {upper_amplitude!r}, no offset can be referred to it")
    return rated_mv * carrier_amplitude / upper_amplitude


def suppression_from_offset_dbc(offset_mv: float, rated_mv: float = 1e3 * RATED_EMF_PEAK_V) -> float:
    if not offset_mv > 0:
        raise MeasurementError(f"equivalent offset {offset_mv!r} mV")
    return 20.0 * math.log10(rated_mv / offset_mv)


@dataclass(frozen=True)
class TransmitSpectrum:
    upper: Tone
    carrier: Tone
    image: Tone

    @property
    def carrier_suppression_dbc(self) -> float:
        return self.upper.power_dbm - self.carrier.power_dbm

    @property
    def sideband_rejection_db(self) -> float:
        return self.upper.power_dbm - self.image.power_dbm

    def conversion_gain_db(self, available_dbm: float = RATED_AVAILABLE_DBM) -> float:
        return conversion_gain_db(self.upper.power_dbm, available_dbm)

    def conversion_gain_both_db(self, available_dbm: float = RATED_AVAILABLE_DBM) -> float:
        return self.conversion_gain_db(available_dbm) - BOTH_CHANNELS_DB

    @property
    def equivalent_offset_mv(self) -> float:
        return equivalent_offset_mv(self.carrier.amplitude, self.upper.amplitude)


def measure_transmit(
    time,
    output,
    start: float,
    stop: float,
    lo_frequency: float = LO_FREQUENCY,
    baseband_frequency: float = BASEBAND_FREQUENCY,
    load_ohm: float = LOAD_OHM,
    points: int | None = None,
) -> TransmitSpectrum:
    """The window must hold whole periods of the LO and of the baseband (100 ns does)."""
    upper, carrier, image = measure_tones(
        time, output, sideband_frequencies(lo_frequency, baseband_frequency), start, stop, load_ohm, points
    )
    return TransmitSpectrum(upper, carrier, image)
