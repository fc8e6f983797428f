# ============================================================================
# trim.py  slope trim search of the ramp generator
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.command import bench_main
from benches.measure import (CLOCK_PERIOD, NGSPICE_FAILURE, MeasureError, column, crossings, midway, ramp_slope,
                           read_table, value_at)

ROOT = Path(__file__).resolve().parent.parent
RAMP_GEN = ROOT / "spice" / "ramp_gen.spice"
TRIM_BITS = ROOT / "benches" / "trim_bits.spice"

TARGET_V_PER_S = 0.234375e6
NOMINAL_CODE   = 7
LAST_CODE      = 15
BASE_FACTOR    = 0.79
STEP_FACTOR    = 0.03
SLOPE_LEVELS   = (0.7, 1.0)
LOW_COUNT      = 1
HIGH_COUNT     = 255
SETTLED_COUNT  = 16
SWITCH_SOURCES = ("source3", "source2", "source1", "source0")
DONE_MARK      = "trim search done"

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The search runs inside one ngspice session, so that a mismatch sample keeps
# its draw from step to step. The TRIM sources are altered in place rather than
# re-parsed. The session only predicts which codes to try from the nominal
# ramp, and the slopes that pick the code are measured afterwards in Python.
DECK = """* trim.sp  slope trim search on ramp_gen
.include {header}
.include {netlist}
.include {ramp_gen}
.param trim={nominal}

* Supplies and reference
vdda    vdda 0 {{vdd}}
vlogic  vdd  0 {{vdd_logic}}
vref    vref_source 0 1.2
rref    vref_source vref 100

* Fine ramp from 1 us, coarse ramp from 5 us
vreset  reset_in  0 pwl(0 {{vdd_logic}} 1u {{vdd_logic}} 1.0002u 0 4u 0 4.0002u {{vdd_logic}} 5u {{vdd_logic}} 5.0002u 0)
vcoarse coarse_in 0 pwl(0 0 4.2u 0 4.2002u {{vdd_logic}})
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* Ramp generator and its load
xbias   vdda 0 nb nc pb pc bias
xramp   vdda 0 vref reset_h reset_h_b coarse_h coarse_h_b ramp nb nc pb pc vdd trim3 trim2 trim1 trim0 ramp_gen
.include {trim_bits}
xcompare vdda vdd 0 ramp vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold   vhold 0 1.6


* KLU solver, as in the converter testbench
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(reset_l) v(coarse_l) v(xramp.xintegrator.t4) v(xramp.xintegrator.t2) v(xramp.xintegrator.t1) v(xramp.xintegrator.rret)
let logic = {logic}
let target = {target}
let queue = vector(4)
let queue[0] = {nominal}
let queued = 1
let index = 0

while index < queued
  let code = queue[index]

  * TRIM bits
  let bit = floor(code/8) - 2*floor(code/16)
  let volts = logic*bit
  alter vtrim3 dc = $&volts
  let bit = floor(code/4) - 2*floor(code/8)
  let volts = logic*bit
  alter vtrim2 dc = $&volts
  let bit = floor(code/2) - 2*floor(code/4)
  let volts = logic*bit
  alter vtrim1 dc = $&volts
  let bit = code - 2*floor(code/2)
  let volts = logic*bit
  alter vtrim0 dc = $&volts

  tran 2n 8u
  let reset = v(reset_l)
  let coarse = v(coarse_l)
  let source3 = v(xramp.xintegrator.t4)
  let source2 = v(xramp.xintegrator.t2)
  let source1 = v(xramp.xintegrator.t1)
  let source0 = v(xramp.xintegrator.rret)
  set name = trim_{{$&code}}.dat
  wrdata $name v(ramp) reset coarse source3 source2 source1 source0
  echo trim step $&code

  * Prediction from the nominal ramp, then the code and its two neighbours
  if index = 0
    meas tran fine_low when v(ramp)={low_level} rise=1
    meas tran fine_high when v(ramp)={high_level} rise=1
    let slope = ({high_level} - {low_level})/(fine_high - fine_low)
    let predicted = floor((slope/target*({base} + {step}*code) - {base})/{step} + 0.5)
    if predicted < 0
      let predicted = 0
    end
    if predicted > {last}
      let predicted = {last}
    end
    echo trim predicted $&predicted
    let next = predicted - 1
    while next <= predicted + 1
      if next >= 0 & next <= {last} & next <> code
        let queue[queued] = next
        let queued = queued + 1
      end
      let next = next + 1
    end
  end

  destroy all
  let index = index + 1
end
echo {done}
.endc
.end
"""


def write_deck(folder, header, netlist, vdd_logic):
    text = DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), ramp_gen=RAMP_GEN,
                       trim_bits=TRIM_BITS, nominal=NOMINAL_CODE, logic=f"{vdd_logic:.6g}",
                       target=f"{TARGET_V_PER_S:.6g}", low_level=SLOPE_LEVELS[0], high_level=SLOPE_LEVELS[1],
                       base=BASE_FACTOR, step=STEP_FACTOR, last=LAST_CODE, done=DONE_MARK)
    (folder / "trim.sp").write_text(text)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
def check_log(text):
    """Codes that the session ran, in order; any ngspice error or a missing end fails."""
    if NGSPICE_FAILURE.search(text):
        raise MeasureError("ngspice reported an error")
    if DONE_MARK not in text:
        raise MeasureError("the search did not reach its end")
    codes = [int(word) for word in re.findall(r"(?m)^trim step (\d+)\s*$", text)]
    if not codes:
        raise MeasureError("the log names no trim step")
    if len(set(codes)) != len(codes):
        raise MeasureError(f"a code ran twice ({codes})")
    return codes


def ramps(table):
    """Fine and coarse ramp of one step: slope in V/s and the time RESET fell."""
    time, ramp, coarse = column(table, "time"), column(table, "ramp"), column(table, "coarse")
    reset = column(table, "reset")
    starts = crossings(time, reset, midway(reset), rising=False)
    ends = crossings(time, reset, midway(reset), rising=True)
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} ramps started, not 2")
    found = {}
    for start in starts[:2]:
        mode = "coarse" if value_at(time, coarse, start) > midway(coarse) else "fine"
        end = next((moment for moment in ends if moment > start), time[-1])
        if end - start < HIGH_COUNT * CLOCK_PERIOD:
            raise MeasureError(f"the {mode} ramp ends before count {HIGH_COUNT}")
        found[mode] = {"slope": ramp_slope(time, ramp, start, *SLOPE_LEVELS), "start": start}
    if set(found) != {"fine", "coarse"}:
        raise MeasureError("the step holds no fine and coarse ramp pair")
    return found


def window(table, start):
    """Input range that reads 1 to 254, estimated from the ramp alone.

    Count k holds trips from k to k+1 clock periods after RESET falls, since the
    counter starts as many cycles late as the COMP synchroniser delays the trip.
    The estimate leaves out the comparator's offset, hysteresis and delay, the
    sample-and-hold pedestal and the logic delay from the clock edge to RESET,
    which together move both ends by a few millivolts.
    """
    time, ramp = column(table, "time"), column(table, "ramp")
    return (value_at(time, ramp, start + LOW_COUNT * CLOCK_PERIOD),
            value_at(time, ramp, start + HIGH_COUNT * CLOCK_PERIOD))


def switch_source(table, starts):
    """Highest source voltage of any trim switch while the ramps count.

    While RESET is high, R_int's return is open and the string floats up to
    VSTART. After RESET falls it discharges through the return switch within a
    few counts, so the window starts at SETTLED_COUNT.
    """
    time = column(table, "time")
    highest = None
    for start in starts:
        counting = (time >= start + SETTLED_COUNT * CLOCK_PERIOD) & (time <= start + HIGH_COUNT * CLOCK_PERIOD)
        for name in SWITCH_SOURCES:
            value = float(np.max(column(table, name)[counting]))
            highest = value if highest is None else max(highest, value)
    return highest


# ----------------------------------------------------------------------------
# Choice of code
# ----------------------------------------------------------------------------
def nearest(slopes):
    """Code whose fine slope is nearest the target, checked against its neighbours.

    The slope must fall as the code rises, and the neighbour on the target's side
    of the chosen code must have run, so that no code outside the search can be
    nearer.
    """
    if not slopes:
        raise MeasureError("no step ran")
    codes = sorted(slopes)
    if any(not 0 <= code <= LAST_CODE for code in codes):
        raise MeasureError(f"codes {codes} leave 0 to {LAST_CODE}")
    values = [slopes[code] for code in codes]
    if not all(np.isfinite(values)) or any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError(f"the fine slope does not fall as the code rises ({values})")
    best = min(codes, key=lambda code: (abs(slopes[code] - TARGET_V_PER_S), code))
    neighbour = best + 1 if slopes[best] > TARGET_V_PER_S else best - 1
    if 0 <= neighbour <= LAST_CODE and neighbour not in slopes:
        raise MeasureError(f"code {best} is nearest, but its neighbour {neighbour} did not run")
    return best


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def run_search(folder, header, netlist, vdd_logic):
    """Every figure of the search, including those before trim."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("trim_*.dat"):
        stale.unlink()
    write_deck(folder, header, netlist, vdd_logic)
    with open(folder / "trim.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder / 'trim.log'}")
    codes = check_log((folder / "trim.log").read_text(errors="replace"))

    tables, steps = {}, {}
    for code in codes:
        tables[code] = read_table(folder / f"trim_{code}.dat")
        steps[code] = ramps(tables[code])
    code = nearest({step: found["fine"]["slope"] for step, found in steps.items()})
    if NOMINAL_CODE not in steps:
        raise MeasureError(f"the nominal code {NOMINAL_CODE} did not run")

    trimmed, nominal = steps[code], steps[NOMINAL_CODE]
    fine_low, fine_high = window(tables[code], trimmed["fine"]["start"])
    coarse_low, coarse_high = window(tables[code], trimmed["coarse"]["start"])
    starts = [trimmed[mode]["start"] for mode in ("fine", "coarse")]
    return {
        "code": code,
        "slope_error_pct": (trimmed["fine"]["slope"] / TARGET_V_PER_S - 1) * 100,
        "fine_v_per_us": trimmed["fine"]["slope"] / 1e6,
        "coarse_v_per_us": trimmed["coarse"]["slope"] / 1e6,
        "fine_low_v": fine_low,
        "fine_high_v": fine_high,
        "coarse_low_v": coarse_low,
        "coarse_high_v": coarse_high,
        "fine_clip_untrimmed_v": window(tables[NOMINAL_CODE], nominal["fine"]["start"])[1],
        "coarse_clip_untrimmed_v": window(tables[NOMINAL_CODE], nominal["coarse"]["start"])[1],
        "switch_source_v": switch_source(tables[code], starts),
        "switch_source_max_v": max(switch_source(tables[step], [steps[step][mode]["start"] for mode in ("fine", "coarse")])
                                   for step in steps),
        "steps": len(codes),
    }


SEARCH_KEYS = ("code", "slope_error_pct", "fine_v_per_us", "coarse_v_per_us",
               "fine_low_v", "fine_high_v", "coarse_low_v", "coarse_high_v")


def search(folder: Path, header: str, netlist: str, vdd_logic: float) -> dict:
    """TRIM code nearest the typical fine slope for one corner and sample, run in folder."""
    found = run_search(folder, header, netlist, vdd_logic)
    return {name: found[name] for name in SEARCH_KEYS}


def run(folder, header, netlist, logic):
    try:
        level = float(logic)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD_LOGIC is {logic!r}") from None
    return run_search(folder, header, netlist, level)


def main():
    return bench_main("trim", run, extra=("VDD_LOGIC",))


if __name__ == "__main__":
    sys.exit(main())
