#!/usr/bin/env python3
"""Sizes of kindle_boost and the VB side of kindle_pump from the gm/ID tables."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

# Operating point that sets the sizes
VIN = 0.45
VB = 0.8
FREQUENCY = 1e6
FLYING = 51e-12
VB_LOAD = 12e-6
PLATE_BUS = 4 * 16.05e-12 + 0.6e-12

# Sizes drawn in spice/
DRAWN = [
    ("kindle_pump", "VIN plate pull-up", "pfet_01v8_lvt", 600, 0.35, "gate 0, Vsg VIN"),
    ("kindle_pump", "VIN plate pull-down", "nfet_01v8_lvt", 40, 0.15, "gate VB"),
    ("kindle_pump", "VB plate pull-up", "pfet_01v8_lvt", 90, 0.5, "gate 0, Vsg VB"),
    ("kindle_pump", "VB plate pull-down", "nfet_01v8_lvt", 30, 0.15, "gate VB"),
    ("kindle_boost", "flying plate pull-up", "pfet_01v8_lvt", 400, 0.35, "gate 0, Vsg VIN"),
    ("kindle_boost", "flying plate pull-down", "nfet_01v8_lvt", 60, 0.35, "gate VB"),
    ("kindle_boost", "charge switch", "nfet_05v0_nvt", 40, 0.9, "boosted gate, Vgs 0.9 VB"),
    ("kindle_boost", "output switch", "pfet_01v8", 180, 0.15, "gate 0, Vsg 2 VIN"),
    ("kindle_boost", "flying gate pull-up", "pfet_01v8_lvt", 48, 0.5, "gate 0, Vsg VB"),
    ("kindle_pump", "VIN gate pull-up", "pfet_01v8_lvt", 30, 0.5, "gate 0, Vsg VB"),
    ("kindle_pump", "VB gate pull-up", "pfet_01v8_lvt", 6, 0.5, "gate 0, Vsg VB"),
]


def density(device, corner, length, drive, vsb=0.0, vds=None):
    """Current per um at a gate drive, from the table at 0.25 V of drain voltage unless named."""
    table = gmid.table(device, corner, length=length, vsb=vsb, vds=vds)
    return float(np.exp(np.interp(drive, table.vgs, np.log(np.maximum(table.id_w, 1e-30)))))


def main():
    print("kindle_boost and VB drivers from sizing/gmid.py tables", flush=True)

    # Standard-threshold devices on VB against lvt
    print("\ncurrent per um at 0.25 V drain, on VB at 0.65 and 0.85 V, and off at Vgs = 0", flush=True)
    for device, length in (("nfet_01v8", 0.15), ("pfet_01v8", 0.15), ("nfet_01v8_lvt", 0.35), ("pfet_01v8_lvt", 0.35)):
        for corner in ("tt", "slow", "fast"):
            on = [density(device, corner, length, drive) for drive in (0.65, 0.85)]
            off = density(device, corner, length, 0.0)
            print(f"  {device:14s} L {length:4.2f} {corner:4s}: {on[0] * 1e9:8.1f} / {on[1] * 1e9:8.1f} nA/um on,"
                  f" {off * 1e9:8.4f} nA/um off", flush=True)

    # Drawn output devices and their drive at slow
    print("\ndrawn output devices, slow corner", flush=True)
    for cell, role, device, width, length, drive in DRAWN:
        gate = VIN if "Vsg VIN" in drive else 2 * VIN if "2 VIN" in drive else 0.9 * VB if "0.9 VB" in drive else VB
        # Native charge switch with its source at VIN, 0.5 V above the substrate
        bias = {"vsb": 0.5, "vds": 0.5} if device == "nfet_05v0_nvt" else {}
        current = density(device, "slow", length, gate, **bias) * width
        leak = density(device, "fast", length, 0.0, **bias) * width
        print(f"  {cell:12s} {role:22s} {device:14s} W {width:4g} L {length:4.2f}: {current * 1e6:7.1f} uA at {gate:.2f} V,"
              f" {leak * 1e6:6.3f} uA off at fast", flush=True)

    # Native charge switch from cold, with VB still at VIN
    start = density("nfet_05v0_nvt", "slow", 0.9, 0.9 * VIN, vsb=0.5, vds=0.5) * 40
    print(f"\nnative charge switch from cold (kick 0.9 VIN): {start * 1e6:.1f} uA at slow", flush=True)

    # Doubler output resistance and VB
    resistance = 1 / (2 * FREQUENCY * FLYING)
    print(f"\ndoubler: 2 x {FLYING * 1e12:.0f} pF at {FREQUENCY / 1e6:g} MHz is {resistance / 1e3:.1f} kohm;"
          f" {VB_LOAD * 1e6:.0f} uA of VB load leaves VB = {2 * VIN - VB_LOAD * resistance:.3f} V at VIN {VIN} V"
          f" ({(2 * VIN - VB_LOAD * resistance) / VIN:.2f} x VIN)")
    pullup = density("pfet_01v8_lvt", "slow", 0.35, VIN) * 600
    print(f"VIN plate bus {PLATE_BUS * 1e12:.1f} pF: pull-up rise to half VIN in about"
          f" {PLATE_BUS * VIN / 2 / pullup * 1e9:.0f} ns at slow")
    print("done")


if __name__ == "__main__":
    sys.exit(main())
