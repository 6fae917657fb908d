#!/usr/bin/env python3
"""Detector sizes and trip estimate from the g5v0d10v5 gm/ID tables."""

import math
import sys

import numpy as np

sys.path.insert(0, "sizing")
import gmid  # noqa: E402

# Sizes used in kindle_detector
INPUT_W, INPUT_L = 1.5, 20.0
STACK_W, STACK_L = 0.42, 20.0
POST_TRIP_STACK = 85
PRE_TRIP_STACK = 120
DIODE_W, DIODE_L, DIODE_DEVICES = 0.42, 20.0, 2
RATIO = 1.0 / 3.0

# Kit mismatch coefficients, V um
NMOS_AVT, PMOS_AVT = 8.2e-3, 12.0e-3


def current(table, width, vgs):
    """Drain current of a device of this width, extended above the sweep by the square law."""
    top = table.vgs[-1]
    if vgs <= top:
        return width * float(np.exp(np.interp(vgs, table.vgs, np.log(np.maximum(table.id_w, 1e-30)))))
    overdrive_top = top - table.vth
    return width * float(table.id_w[-1]) * ((vgs - table.vth) / overdrive_top) ** 2


def stack_current(table, devices, vout):
    """Saturated current of a stack of long devices with its gates at VSS, as one device of the total length."""
    return current(table, STACK_W, vout) / devices


def trip(nmos, pmos, load_devices):
    """VOUT at which the input device's current equals the load's, by bisection."""
    low, high = 1.5, 3.5
    for _ in range(40):
        vout = 0.5 * (low + high)
        load = sum(stack_current(pmos, n, vout) for n in load_devices)
        if current(nmos, INPUT_W, RATIO * vout) > load:
            high = vout
        else:
            low = vout
    return 0.5 * (low + high), load


def main():
    print(f"input device nfet_g5v0d10v5 W={INPUT_W} L={INPUT_L}, divider ratio {RATIO:.3f}")
    print(f"post-trip load {POST_TRIP_STACK} x pfet_g5v0d10v5 {STACK_W}/{STACK_L}, gates at VSS")
    print(f"pre-trip load {PRE_TRIP_STACK} x pfet_g5v0d10v5 {STACK_W}/{STACK_L}, gates at VSS, switched by B")
    for corner in ("tt", "slow", "fast"):
        print(f"reading tables at {corner}", flush=True)
        nmos = gmid.table("nfet_g5v0d10v5", corner, length=INPUT_L, vsb=0.0, vds=1.0)
        pmos = gmid.table("pfet_g5v0d10v5", corner, length=STACK_L, vsb=0.0, vds=1.0)
        rise, load_rise = trip(nmos, pmos, (POST_TRIP_STACK, PRE_TRIP_STACK))
        fall, load_fall = trip(nmos, pmos, (POST_TRIP_STACK,))
        post_2v8 = stack_current(pmos, POST_TRIP_STACK, 2.8)
        print(f"  {corner}: nfet vth {nmos.vth:.3f} V, pfet vth {pmos.vth:.3f} V")
        print(f"  {corner}: rising trip {rise:.3f} V at {load_rise * 1e9:.1f} nA, falling trip {fall:.3f} V at "
              f"{load_fall * 1e9:.1f} nA, static trip hysteresis {rise - fall:.3f} V")
        print(f"  {corner}: post-trip load at 2.8 V {post_2v8 * 1e9:.1f} nA")

    # Estimate trip mismatch from the input device and the divider
    input_sigma = NMOS_AVT / math.sqrt(INPUT_W * INPUT_L)
    diode_sigma = PMOS_AVT / math.sqrt(DIODE_W * DIODE_L * DIODE_DEVICES)
    tap_sigma = math.hypot(input_sigma, math.sqrt(6.0) / 3.0 * diode_sigma)
    print(f"trip mismatch: input {input_sigma * 1e3:.2f} mV, diode {diode_sigma * 1e3:.2f} mV, "
          f"3 sigma at VOUT {3 * tap_sigma / RATIO * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
