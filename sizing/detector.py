#!/usr/bin/env python3
"""Detector sizes and trip estimate from the g5v0d10v5 gm/ID tables."""

import math
import sys

import numpy as np

sys.path.insert(0, "sizing")
import gmid  # noqa: E402

# Sizes used in kindle_detector
RATIO = 3.0 / 7.0
DIVIDER_UNITS, DIVIDER_W, DIVIDER_L = 7, 0.42, 20.0
TOP_MIM, BOTTOM_MIM = 48.0, 54.13
INPUT_DEVICES, INPUT_W, INPUT_L = 10, 0.6, 20.0
INPUT_CASCODE_W, INPUT_CASCODE_L = 1.0, 1.0
STACK_DEVICES, STACK_W, STACK_L = 60, 0.42, 20.0
CASCODE_W, CASCODE_L = 4.0, 10.0
STEER_W, STEER_L = 4.0, 18.0
CLAMP_W, CLAMP_L = 0.42, 20.0

# Kit mismatch coefficients, V um
NMOS_AVT = 8.2e-3


def current(table, width, vgs):
    """Drain current of a device of this width, extended above the sweep by the square law."""
    top = table.vgs[-1]
    if vgs <= top:
        return width * float(np.exp(np.interp(vgs, table.vgs, np.log(np.maximum(table.id_w, 1e-30)))))
    overdrive_top = top - table.vth
    return width * float(table.id_w[-1]) * ((vgs - table.vth) / overdrive_top) ** 2


def load(pmos, vout):
    """Stack current with its gates at VSS, as one device of the stack's total length."""
    return current(pmos, STACK_W, vout) / STACK_DEVICES


def trip(nmos, pmos, share):
    """VOUT at which the input stack sinks the given share of the load, by bisection."""
    low, high = 1.5, 3.5
    for _ in range(40):
        vout = 0.5 * (low + high)
        if current(nmos, INPUT_W, RATIO * vout) / INPUT_DEVICES > share * load(pmos, vout):
            high = vout
        else:
            low = vout
    return 0.5 * (low + high)


def main():
    # Print the sizes
    print(f"divider: {DIVIDER_UNITS} x pfet_g5v0d10v5 {DIVIDER_W}/{DIVIDER_L} diodes, tap at {RATIO:.4f}; "
          f"MIM {TOP_MIM} um and {BOTTOM_MIM} um squares")
    print(f"input: {INPUT_DEVICES} x nfet_g5v0d10v5 {INPUT_W}/{INPUT_L} in series "
          f"(W/L 1/{INPUT_DEVICES * INPUT_L / INPUT_W:.0f}), cascode {INPUT_CASCODE_W}/{INPUT_CASCODE_L} gated by VOUT")
    print(f"load: {STACK_DEVICES} x pfet_g5v0d10v5 {STACK_W}/{STACK_L} gates at VSS, cascode {CASCODE_W}/{CASCODE_L}, "
          f"clamp {CLAMP_W}/{CLAMP_L}")
    share = (CASCODE_W / CASCODE_L) / (CASCODE_W / CASCODE_L + STEER_W / STEER_L)
    print(f"hysteresis: steering device {STEER_W}/{STEER_L} takes {1 - share:.2f} of the load with PG high")

    # Estimate the trips at each corner
    for corner in ("tt", "slow", "fast"):
        print(f"reading tables at {corner}", flush=True)
        nmos = gmid.table("nfet_g5v0d10v5", corner, length=INPUT_L, vsb=0.0, vds=1.0)
        pmos = gmid.table("pfet_g5v0d10v5", corner, length=STACK_L, vsb=0.0, vds=1.0)
        rise, fall = trip(nmos, pmos, 1.0), trip(nmos, pmos, share)
        print(f"  {corner}: rising trip {rise:.3f} V at {load(pmos, rise) * 1e9:.1f} nA, falling trip {fall:.3f} V, "
              f"hysteresis {rise - fall:.3f} V, load at 2.8 V {load(pmos, 2.8) * 1e9:.1f} nA")

    # Estimate the input stack's share of the trip mismatch
    # The MIM pair sets the ratio on any ramp, so the diodes' mismatch does not enter. The load
    # stack and its cascode add to this, and the 30-sample runs of pg_trip give the whole spread.
    input_sigma = NMOS_AVT / math.sqrt(INPUT_DEVICES * INPUT_W * INPUT_L)
    print(f"trip mismatch from the input stack alone: {input_sigma * 1e3:.2f} mV at the tap, "
          f"3 sigma {3 * input_sigma / RATIO * 1e3:.1f} mV at VOUT")
    return 0


if __name__ == "__main__":
    sys.exit(main())
