# ============================================================================
# adc_model.py  converter model of errors and noise
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from benches.measure import CLOCK_PERIOD, CODES, MeasureError, lsb_volts

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
BOLTZMANN     = 1.380649e-23
LAST_CODE     = CODES - 1
WINDOW_STEPS  = 50
SWEEP_MARGIN  = 0.1
RANGE_BOTTOM  = 0.6
MISSING_WIDTH = 0.1

# Clock edge to RESET at mid-level before the kit buffer, in the converter
# testbench: the oscillator's 1 ps, the 1 ns output delay that d_cosim gives
# ramp_ctrl by default, and half the dac_bridge's 200 ps edge. COMP enters the
# logic through a 10 ps adc_bridge while the clock's edge comes after 1 ps, so
# COMP lags by 9 ps more.
LOGIC_LEAD      = 1.101e-9
COMP_BRIDGE_LAG = 9e-12


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------
@dataclass
class Ramp:
    """Reference ramp, time from the mid-level of RESET's falling edge at ramp_ctrl."""
    time: np.ndarray
    volts: np.ndarray


@dataclass
class Blocks:
    ramp: Ramp
    vin: np.ndarray          # input levels of the block run
    pedestal: np.ndarray     # VHOLD - VIN after SAMPLE falls, at each input
    vhold: np.ndarray        # held levels
    comparator: np.ndarray   # ramp level at the COMP edge minus VHOLD, at each held level
    reset_delay: float       # RESET from ramp_ctrl to the macro's input
    comp_delay: float        # COMP from the macro's output to ramp_ctrl
    coarse: int
    release_vhold: np.ndarray = None   # held levels below the ramp's start
    release_time: np.ndarray = None    # COMP edge after RESET at those levels


def check_blocks(blocks):
    """Block results that the model can use; a garbled table fails."""
    for name in ("vin", "pedestal", "vhold", "comparator"):
        values = np.asarray(getattr(blocks, name), dtype=float)
        if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
            raise MeasureError(f"the block table {name} is missing or not finite")
    if len(blocks.vin) != len(blocks.pedestal) or len(blocks.vhold) != len(blocks.comparator):
        raise MeasureError("the block tables differ in length")
    if np.any(np.diff(blocks.vin) <= 0) or np.any(np.diff(blocks.vhold) <= 0):
        raise MeasureError("the block levels do not rise")
    time, volts = np.asarray(blocks.ramp.time, float), np.asarray(blocks.ramp.volts, float)
    if time.ndim != 1 or len(time) < 10 or len(time) != len(volts) or not np.all(np.isfinite(volts)):
        raise MeasureError("the reference ramp is missing or garbled")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the reference ramp's time does not rise")
    if volts[-1] - volts[0] <= 0:
        raise MeasureError("the reference ramp does not rise")
    if blocks.release_vhold is not None or blocks.release_time is not None:
        vhold = np.asarray(blocks.release_vhold, dtype=float)
        times = np.asarray(blocks.release_time, dtype=float)
        if vhold.ndim != 1 or not len(vhold) or vhold.shape != times.shape or not np.all(np.isfinite(times)):
            raise MeasureError("the release table is missing or garbled")
        if np.any(np.diff(vhold) <= 0) or np.any(times < 0):
            raise MeasureError("the release levels do not rise or a release time is negative")
    for name in ("reset_delay", "comp_delay"):
        value = getattr(blocks, name)
        if not math.isfinite(value) or not 0 <= value < CLOCK_PERIOD:
            raise MeasureError(f"{name} of {value} s is outside 0 to one clock period")
    lsb_volts(blocks.coarse)


# ----------------------------------------------------------------------------
# Ramp line and bend
# ----------------------------------------------------------------------------
def fit_ramp(ramp, bottom, stop):
    """Slope, intercept at time zero, and the bend table (level, ramp minus line).

    The line is fitted from the first crossing of bottom to stop. The bend table
    follows the ramp's running maximum, so a dip after RESET does not make the
    level-to-time inverse ambiguous.
    """
    time, volts = np.asarray(ramp.time, float), np.asarray(ramp.volts, float)
    above = np.nonzero(volts >= bottom)[0]
    if not len(above):
        raise MeasureError(f"the reference ramp never reaches {bottom} V")
    fitted = (time >= time[above[0]]) & (time <= stop)
    if np.count_nonzero(fitted) < 10:
        raise MeasureError(f"the reference ramp has too few points between {bottom} V and {stop:.4g} s")
    slope, intercept = np.polyfit(time[fitted], volts[fitted], 1)
    if slope <= 0:
        raise MeasureError("the reference ramp falls")
    running = np.maximum.accumulate(volts)
    keep = np.concatenate(([True], np.diff(running) > 0))
    levels = running[keep]
    bend = levels - (intercept + slope * time[keep])
    return float(slope), float(intercept), levels, bend


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
class Converter:
    """code = floor((Vhold(Vin) - Vz(Vin)) / (S T)), built from the block results."""

    def __init__(self, blocks, bottom=None, stop=None):
        check_blocks(blocks)
        self.blocks = blocks
        self.lsb = lsb_volts(blocks.coarse)
        bottom = 0.6 if bottom is None else bottom
        stop = (LAST_CODE + 1) * CLOCK_PERIOD if stop is None else stop
        self.slope, self.intercept, self.levels, self.bend_table = fit_ramp(blocks.ramp, bottom, stop)

    def hold(self, vin):
        return vin + np.interp(vin, self.blocks.vin, self.blocks.pedestal)

    def trip_level(self, vhold):
        return vhold + np.interp(vhold, self.blocks.vhold, self.blocks.comparator)

    def bend(self, level):
        return np.interp(level, self.levels, self.bend_table)

    def zero(self, vin):
        """Vz: the held level that trips at ramp_ctrl's RESET edge, ramp start terms included."""
        vhold = self.hold(vin)
        level = self.trip_level(vhold)
        return self.intercept + self.bend(level) - (level - vhold)

    def trip_time(self, vin):
        """COMP edge at the macro's output, from the mid-level of RESET at ramp_ctrl.

        A held level below the ramp's start trips the comparator as soon as RESET
        releases it, so the crossing time is floored by the release table.
        """
        vin = np.asarray(vin, dtype=float)
        crossing = (self.hold(vin) - self.zero(vin)) / self.slope
        if self.blocks.release_vhold is None:
            return crossing
        release = np.interp(self.hold(vin), self.blocks.release_vhold, self.blocks.release_time)
        return np.maximum(crossing, release)

    def trip_code(self, vin):
        """Fractional trip code as the adc bench reads it: COMP edge after RESET at the macro."""
        return (self.trip_time(vin) - self.blocks.reset_delay) / CLOCK_PERIOD

    def count_argument(self, vin):
        return count_argument(self.trip_code(vin), self.blocks.reset_delay, self.blocks.comp_delay)

    def code(self, vin):
        return code_from_count(self.count_argument(vin))


def count_argument(trip_code, reset_delay, comp_delay):
    """Clock periods from the clock edge that lowers RESET to COMP's arrival at the logic.

    COMP passes a kit buffer and two flip-flops. A COMP that is high at the k-th
    clock edge after the one that lowers RESET reaches comp_sync[1] as the
    sample of count k - 1, and a trip that stays high for the logic's CONFIRM
    samples reads the count of its first sample. A COMP high at the first edge
    therefore reads 0, one arriving between edges k and k + 1 reads k, and the
    count stops at 255. The code is the floor of this argument, clamped to 0 to
    255. The rule is for a clean trip, and COMP glitches shorter than CONFIRM
    samples, which the logic rejects, are not modelled.
    """
    return trip_code + (reset_delay + comp_delay + LOGIC_LEAD + COMP_BRIDGE_LAG) / CLOCK_PERIOD


def code_from_count(argument):
    argument = np.asarray(argument, dtype=float)
    if np.any(np.isnan(argument)):
        raise MeasureError("the model's trip time is not a number")
    return np.clip(np.floor(argument), 0, LAST_CODE).astype(int)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def sweep(converter, low, high, step):
    vin = np.arange(low, high + step / 2, step)
    return vin, converter.count_argument(vin)


def transitions(vin, argument, first=1, last=LAST_CODE):
    """Input levels at which the code first reaches each of first to last."""
    found = []
    for code in range(first, last + 1):
        index = np.nonzero(argument >= code)[0]
        if not len(index):
            raise MeasureError(f"code {code} is never reached below {vin[-1]:.4g} V")
        index = index[0]
        if index == 0:
            raise MeasureError(f"code {code} is reached at the bottom of the sweep ({vin[0]:.4g} V)")
        low, high = argument[index - 1], argument[index]
        share = (code - low) / (high - low)
        found.append(vin[index - 1] + share * (vin[index] - vin[index - 1]))
    return np.array(found)


def linearity(levels, lsb):
    """Endpoint-fit INL and DNL of transition levels, in LSB of the given size."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise MeasureError("too few transitions for a linearity figure")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise MeasureError("the transitions do not rise")
    line = levels[0] + step * np.arange(len(levels))
    inl = (levels - line) / lsb
    dnl = (np.diff(levels) - step) / lsb
    return {"inl_lsb": float(np.max(np.abs(inl))), "dnl_lsb": float(np.max(np.abs(dnl))),
            "inl_worst_code": int(np.argmax(np.abs(inl))) + 1, "step_lsb": step / lsb}


def linearity_figures(converter, top, bottom=RANGE_BOTTOM):
    """INL and DNL over the input range, and the first input that reads 255.

    The range runs from the first transition at or above its 0.6 V bottom to
    transition 255. The codes below 0.6 V exist only because the zero point sits
    below the range, so the same figures over the transitions 1 to 255 and the
    number of codes narrower than a tenth of an LSB are printed beside them.
    """
    return level_figures(transition_levels(converter, top), converter.lsb, bottom)


def transition_levels(converter, top):
    """Input levels of the transitions 1 to 255, from a sweep below the lowest block level to top."""
    step = converter.lsb / WINDOW_STEPS
    lowest = converter.blocks.vin[0]
    if converter.blocks.release_vhold is not None:
        lowest = min(lowest, converter.blocks.release_vhold[0])
    low = float(lowest) - SWEEP_MARGIN
    vin, argument = sweep(converter, low, top, step)
    return transitions(vin, argument)


def level_figures(levels, lsb, bottom=RANGE_BOTTOM):
    first = int(np.searchsorted(levels, bottom))
    figures = linearity(levels[first:], lsb)
    figures["inl_worst_code"] += first
    every = linearity(levels, lsb)
    figures["inl_codes_lsb"] = every["inl_lsb"]
    figures["dnl_codes_lsb"] = every["dnl_lsb"]
    figures["first_code_in_range"] = first + 1
    figures["missing_codes"] = int(np.count_nonzero(np.diff(levels) < MISSING_WIDTH * lsb))
    figures["first_255_v"] = float(levels[-1])
    return figures


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def integrate(frequency, density):
    """Power of a spectral density in V/sqrt(Hz) over the listed band."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies do not rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a noise density is negative or not a number")
    power = density ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def ramp_noise(frequency, density, duration):
    """RMS volts that the ramp gathers in duration after RESET releases it.

    The output density of the integrating connection is weighted by
    |1 - exp(-j 2 pi f t)|^2, which treats the ramp as a running integral started
    at the RESET edge. Above 1/t the weight takes its mean of 2, because the
    analysis points are too sparse to follow its ripple. The part above 1/t is
    then counted twice in power, so the estimate errs high.
    """
    frequency = np.asarray(frequency, float)
    weight = np.where(frequency * duration < 1, 4 * np.sin(math.pi * frequency * duration) ** 2, 2.0)
    return math.sqrt(integrate(frequency, np.asarray(density, float) * np.sqrt(weight)))


def referred_noise(frequency, output, referred):
    """RMS input noise of a stage: output power over the square of its low-frequency gain."""
    output, referred = np.asarray(output, float), np.asarray(referred, float)
    if referred[0] <= 0 or not np.isfinite(referred[0]):
        raise MeasureError("the input-referred noise density is zero or not a number")
    gain = output[0] / referred[0]
    return math.sqrt(integrate(frequency, output)) / gain


def thermal_ratio(density, ohms, kelvin):
    """Measured noise power of a resistor over 4kTR."""
    if ohms <= 0 or kelvin <= 0:
        raise MeasureError("the resistor or the temperature is not positive")
    return density ** 2 / (4 * BOLTZMANN * kelvin * ohms)


def total_noise(parts):
    return math.sqrt(sum(value ** 2 for value in parts))
