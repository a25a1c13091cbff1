"""Channel measurements at the converter's sampling instants."""

from dataclasses import dataclass

import numpy as np

from waveform import WaveError, crossings, signal, value_at

FULL_SCALE_V = 2.0
GAIN = {True: 8.0, False: 2.0}
STROBE_LEVEL = 0.9


@dataclass
class Conversion:
    """One sample: taken at the end of p1, handed to the converter at the end of p2."""

    sample_time: float
    read_time: float
    vin: float
    x8: bool
    vout: float

    @property
    def gain(self):
        return GAIN[self.x8]

    @property
    def ideal(self):
        return self.gain * self.vin

    @property
    def error_pct_fs(self):
        return 100.0 * abs(self.vout - self.ideal) / FULL_SCALE_V


def conversions(table, vddd, after=0.0, range_signal="v(range_x8)", range_level=None, range_at_read=False):
    """Every complete conversion of a record whose sampling instant lies after `after`.

    The clock's falling edge ends p1 and fixes the sample. A record that starts inside p1
    has no whole first sample, so falls before the first rising edge are skipped. The
    converter takes the output when smp falls at the end of the following p2. The output is
    read as smp passes 90% of its high level, before the converter's switch opens, so the
    converter's own charge injection is not counted.

    The range is read from range_signal against range_level (half of vddd unless given), at
    the sampling edge or, with range_at_read, at the read. Read at the read, the range latch
    of cap_array gives the range that the sample was amplified in.
    """
    time = signal(table, "time")
    clock = signal(table, "v(clk)")
    strobe = signal(table, "v(smp)")
    level = vddd / 2.0
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    if rises.size:
        falls = falls[falls > rises[0]]
    else:
        falls = falls[:0]
    strobes = crossings(time, strobe, STROBE_LEVEL * strobe.max(), rising=False)

    vsig = signal(table, "v(vsig)")
    range_x8 = signal(table, range_signal)
    range_threshold = level if range_level is None else range_level
    output = signal(table, "v(outp)") - signal(table, "v(outn)")

    result = []
    for fall in falls:
        if fall <= after:
            continue
        later = strobes[strobes > fall]
        if later.size == 0:
            break
        range_time = later[0] if range_at_read else fall
        result.append(
            Conversion(
                sample_time=float(fall),
                read_time=float(later[0]),
                vin=value_at(time, vsig, fall),
                x8=value_at(time, range_x8, range_time) > range_threshold,
                vout=value_at(time, output, later[0]),
            )
        )
    return result


def require(samples, count, what):
    """Fail unless a record holds at least `count` conversions."""
    if len(samples) < count:
        raise WaveError(f"{what}: {len(samples)} conversions, {count} needed")
    return samples


def function_error(samples):
    """Worst error against Cs/Cf times the input, in % of full scale."""
    return max(sample.error_pct_fs for sample in samples)


def settle_error(normal, long_phase):
    """Error of the last conversion against the same conversion with a long amplify phase."""
    return 100.0 * abs(normal[-1].vout - long_phase[-1].vout) / FULL_SCALE_V


def offset_mv(samples):
    """Signed input-referred offset of zero-input conversions, in mV."""
    return 1e3 * float(np.mean([sample.vout / sample.gain - sample.vin for sample in samples]))


def measured_x8(samples, limit_pct_fs):
    """Whether each conversion's output lies nearer eight times its input than twice it.

    Every input must be large enough that an output within limit_pct_fs of either gain is
    nearer to that gain, or the gain cannot be told.
    """
    separation = 2.0 * limit_pct_fs / 100.0 * FULL_SCALE_V
    result = []
    for sample in samples:
        if abs(GAIN[True] - GAIN[False]) * abs(sample.vin) <= separation:
            raise WaveError(f"an input of {sample.vin * 1e3:.3f} mV is too small to tell the gain")
        result.append(abs(sample.vout - GAIN[True] * sample.vin) < abs(sample.vout - GAIN[False] * sample.vin))
    return result


def reference_level(reference, limit_pct_fs):
    """Mean output of a running channel, which must agree with Cs/Cf times the input within limit_pct_fs."""
    level = float(np.mean([sample.vout for sample in reference]))
    ideal = reference[0].ideal
    if 100.0 * abs(level - ideal) / FULL_SCALE_V > limit_pct_fs:
        raise WaveError(
            f"running reference {level:.4f} V is not within {limit_pct_fs}% FS of {ideal:.4f} V"
        )
    return level


def wake_error(woken, reference, first, last, limit_pct_fs):
    """Worst error of conversions first..last after wake against a running channel.

    The reference must itself agree with Cs/Cf times the input within limit_pct_fs, so a
    channel stuck in a wrong state in both runs still fails.
    """
    level = reference_level(reference, limit_pct_fs)
    judged = woken[first - 1 : last]
    return max(100.0 * abs(sample.vout - level) / FULL_SCALE_V for sample in judged)


def spectrum(samples):
    """Power in each bin of a coherent record, DC removed and no window."""
    values = np.asarray(samples, dtype=float)
    count = values.size
    if count < 8:
        raise WaveError(f"{count} samples are too few for a spectrum")
    return np.abs(np.fft.rfft(values - values.mean())) ** 2


def harmonic_bin(order, cycles, count):
    """Bin of a harmonic of a coherent record, folded into the first Nyquist zone."""
    index = (order * cycles) % count
    return min(index, count - index)


def thd_dbc(samples, cycles, harmonics=(2, 3, 4, 5)):
    """THD of a coherent record, harmonics folded into the first Nyquist zone."""
    power = spectrum(samples)
    count = len(samples)
    bins = [harmonic_bin(order, cycles, count) for order in harmonics]
    if cycles in bins or 0 in bins:
        raise WaveError(f"a harmonic of {cycles} cycles in {count} samples folds onto the signal or DC")
    return 10.0 * np.log10(sum(power[index] for index in bins) / power[cycles])
